`timescale 1ns/1ps

// Reset test of the correlator: outputs known once reset has acted
module reset_x_tb;

    localparam int IN_RESET_CLOCKS = 40;
    localparam int RUNNING_CLOCKS = 300;
    localparam int SHOWN = 5;

    logic       clk = 1'b0;
    logic       en;
    logic       ready;
    logic       q;
    logic [7:0] addr;
    logic       flag;

    correlator dut (.clk, .en, .ready, .q, .addr, .flag);

    always #125 clk = ~clk;

    string start = "unknown";
    int    checks = 0;
    int    unknown = 0;

    // $isunknown is true for X and for Z
    task automatic check_outputs(input string when);
        checks++;
        if ($isunknown(flag)) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("flag is %b %s, at %0.3f us", flag, when, $realtime / 1000.0);
        end
    endtask

    task automatic watch(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            #1;
            check_outputs(when);
        end
    endtask

    initial begin
        void'($value$plusargs("start=%s", start));

        // Supply coming up: every input unknown, and every register unknown
        // or, with +start=ones, at 1
        en = 'x;
        ready = 'x;
        q = 'x;
        addr = 'x;
        if (start == "ones") begin
            `include "registers_at_one.svh"
        end else if (start != "unknown") begin
            $display("unknown start %s; give +start=unknown or +start=ones", start);
            $finish(1);
        end

        #1;
        if (start == "ones" && flag !== 1'b1) begin
            $display("the registers could not be set to 1");
            $finish(1);
        end

        // ready low with en high, while the slicer output and the address are
        // still unknown
        #9;
        en = 1'b1;
        ready = 1'b0;
        #1;
        check_outputs("just after ready fell");
        watch(IN_RESET_CLOCKS, "while ready is low");

        // ready rises with a quiet slicer, through the hold-off and the zero run
        @(posedge clk);
        #20;
        q = 1'b0;
        addr = 8'hB4;
        ready = 1'b1;
        watch(RUNNING_CLOCKS, "after ready rose");

        $display("unknown outputs after a power-up with %s registers: %0d of %0d checks", start, unknown, checks);
        $finish(0);
    end

endmodule
