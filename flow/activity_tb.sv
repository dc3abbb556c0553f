`timescale 1ns/1ps

// Routed correlator netlist on one matching frame, for switching activity
module activity_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       ready = 1'b0;
    logic       q = 1'b0;
    logic [7:0] addr;
    logic [9:0] bits;
    logic       flag;
    string      vcd;

    correlator dut (.clk, .en, .ready, .q, .addr, .flag);

    always #125 clk = ~clk;

    // q changes 20 ns after a rising edge, as the slicer output does
    task automatic send(input logic value, input int samples);
        repeat (samples) begin
            @(posedge clk);
            #20 q = value;
        end
    endtask

    initial begin
        if (!$value$plusargs("addr=%h", addr) || !$value$plusargs("bits=%b", bits)
                || !$value$plusargs("vcd=%s", vcd)) begin
            $display("activity_tb: +addr=HEX +bits=BINARY +vcd=FILE are needed");
            $finish;
        end
        $dumpfile(vcd);
        $dumpvars(0, dut);

        // en and ready rise off the clock edges
        #1010 en = 1'b1;
        ready = 1'b1;

        // hold-off and zero run, then the frame, eight samples a bit
        send(1'b0, 176);
        for (int index = 9; index >= 0; index--)
            send(bits[index], 8);
        send(1'b0, 16);

        $display("flag = %b", flag);
        $finish;
    end

endmodule
