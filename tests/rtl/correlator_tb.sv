`timescale 1ns/1ps

// Self-checking testbench for the correlator
module correlator_tb;

    localparam int NEVER = 32'h7fff_ffff;
    localparam int FIRST_START = 160;
    localparam int FLAG_DELAY = 80;
    localparam int TAIL = 120;
    localparam int MAX_CLOCKS = 100000;

    logic       clk = 1'b0;
    logic       en;
    logic       ready;
    logic       q = 1'b0;
    logic [7:0] addr = 8'hB4;
    logic       flag;

    correlator dut (.clk, .en, .ready, .q, .addr, .flag);

    always #125 clk = ~clk;

    // Results
    int    passed = 0;
    int    failed = 0;
    string current = "power-up";

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.3f us", what, $realtime / 1000.0);
        end
    endtask

    // Flag monitor
    // Every falling edge is counted and flag is compared 1 ns later with what
    // the current case expects: low before expect_edge, high from it on.
    int edges = 0;
    int expect_edge = NEVER;
    int release_edge = 0;
    int mismatches = 0;
    bit watching = 1'b0;

    always @(negedge clk) begin
        #1;
        edges = edges + 1;
        if (watching && flag !== (edges >= expect_edge)) begin
            if (mismatches == 0)
                $display("     %s: flag %b after edge %0d, rise expected at %0d",
                         current, flag, edges - release_edge,
                         expect_edge == NEVER ? -1 : expect_edge - release_edge);
            mismatches++;
        end
    end

    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        check(1'b0, "watchdog");
        report();
    end

    // Stimulus
    // q changes skew ns after a rising edge, as the slicer output does, so the
    // value driven now is registered on the next falling edge. Every task below
    // returns at that point of the cycle.
    real skew = 20.0;

    task automatic drive(input logic value);
        @(posedge clk);
        #(skew);
        q = value;
    endtask

    function automatic int next_landing();
        return edges + 2;
    endfunction

    task automatic idle(input int count);
        repeat (count) drive(1'b0);
    endtask

    task automatic idle_until(input int landing);
        while (next_landing() < landing)
            drive(1'b0);
    endtask

    logic buffer [0:255];
    int   buffer_length = 0;

    task automatic load(input logic [9:0] bits, input int stop_samples);
        buffer_length = 0;
        for (int k = 9; k >= 0; k--)
            for (int s = 0; s < (k == 0 ? stop_samples : 8); s++) begin
                buffer[buffer_length] = bits[k];
                buffer_length++;
            end
    endtask

    // Ones that end late (widen > 0) or start late (widen < 0), as a slow
    // envelope can make them
    task automatic distort(input int widen);
        logic original [0:255];
        for (int i = 0; i < buffer_length; i++)
            original[i] = buffer[i];
        for (int i = 0; i < buffer_length; i++) begin
            if (widen > 0 && i > 0 && original[i - 1] && !original[i])
                for (int j = i; j < i + widen && j < buffer_length; j++)
                    buffer[j] = 1'b1;
            if (widen < 0 && original[i] && (i == 0 || !original[i - 1]))
                for (int j = i; j < i - widen && j < buffer_length; j++)
                    buffer[j] = 1'b0;
        end
    endtask

    // Invert the samples of one bit that are set in mask (bit s for sample s)
    task automatic flip(input int bit_index, input logic [7:0] mask);
        for (int s = 0; s < 8; s++)
            if (mask[s])
                buffer[8 * bit_index + s] = !buffer[8 * bit_index + s];
    endtask

    // Play the buffer. Its first 1 is sample 0, and a matching frame sets the
    // edge on which flag must rise unless an earlier one is already due.
    task automatic play(input bit matching);
        bit started = 1'b0;
        for (int i = 0; i < buffer_length; i++) begin
            drive(buffer[i]);
            if (buffer[i] && !started) begin
                started = 1'b1;
                if (matching && expect_edge == NEVER)
                    expect_edge = edges + 1 + FLAG_DELAY;
            end
        end
    endtask

    task automatic send(input logic [9:0] bits, input bit matching);
        load(bits, 8);
        play(matching);
    endtask

    function automatic logic [9:0] frame_of(input logic [7:0] frame_addr);
        return {1'b1, frame_addr, 1'b0};
    endfunction

    function automatic logic [7:0] reversed(input logic [7:0] value);
        for (int i = 0; i < 8; i++)
            reversed[i] = value[7 - i];
    endfunction

    // Cases
    task automatic begin_case(input string name, input logic [7:0] node, input real phase);
        watching = 1'b0;
        en = 1'b0;
        ready = 1'b0;
        q = 1'b0;
        addr = node;
        skew = phase;
        repeat (3) @(posedge clk);
        current = name;
        mismatches = 0;
        expect_edge = NEVER;
        @(posedge clk);
        #(skew);
        watching = 1'b1;
        en = 1'b1;
        ready = 1'b1;
        release_edge = edges;
    endtask

    task automatic end_case();
        idle(TAIL);
        check(mismatches == 0, current);
        watching = 1'b0;
    endtask

    // Frame files
    string      frames_dir = "tests/cases/frames";
    logic [9:0] wake_bits;
    logic [9:0] near_bits;
    logic [9:0] midframe_bits;
    logic [7:0] wake_addr;
    logic [7:0] near_addr;
    logic [7:0] midframe_addr;

    task automatic load_frame(input string name, output logic [7:0] frame_addr,
                              output logic [9:0] bits);
        int fd;
        int found;
        frame_addr = 'x;
        bits = 'x;
        fd = $fopen({frames_dir, "/", name}, "r");
        if (fd == 0) begin
            check(1'b0, {"cannot open ", frames_dir, "/", name});
            return;
        end
        found = $fscanf(fd, "addr 0x%h\n", frame_addr);
        found += $fscanf(fd, "bits %b\n", bits);
        $fclose(fd);
        check(found == 2 && bits === frame_of(frame_addr), {"frame file ", name});
    endtask

    logic [7:0] vote_pairs [0:2] = '{8'b0001_1000, 8'b0011_0000, 8'b0010_1000};
    string      vote_names [0:2] = '{"3 and 4", "4 and 5", "3 and 5"};

    task automatic report();
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    initial begin
        void'($value$plusargs("frames=%s", frames_dir));

        // Power-up with every flip-flop at 1
        // en is tied high and ready low from time 0. The #0 lets the
        // correlator reach its event control first, so the reset edge from
        // ready is seen as it would be by a real flip-flop.
        en = 1'b1;
        `include "registers_at_one.svh"
        #0 ready = 1'b0;
        #1;
        check({dut.sample, dut.holdoff, dut.zeros, dut.receiving, dut.waived, dut.position,
               dut.votes, dut.framing_ok, dut.address_ok, dut.pending, dut.verdict,
               dut.flag} === '0, "ready low clears every register");

        load_frame("wake.txt", wake_addr, wake_bits);
        load_frame("near.txt", near_addr, near_bits);
        load_frame("midframe.txt", midframe_addr, midframe_bits);
        check(wake_addr == 8'hB4 && near_addr == 8'hB5, "bench and near addresses");

        current = "ready low, slicer high, then a frame while in reset";
        watching = 1'b1;
        repeat (40) drive(1'b1);
        idle(70);
        send(wake_bits, 1'b0);
        idle(20);
        check(mismatches == 0, current);

        current = "hold-off restarts when ready rises";
        mismatches = 0;
        @(posedge clk);
        #(skew);
        ready = 1'b1;
        release_edge = edges;
        idle_until(release_edge + FIRST_START - 1);
        send(wake_bits, 1'b0);
        idle(100);
        send(wake_bits, 1'b1);
        end_case();

        // Matching frame at each sample phase
        for (int phase = 0; phase < 8; phase++) begin
            begin_case($sformatf("wake at phase %0d", phase), 8'hB4, 5.0 + 15.0 * phase);
            idle_until(release_edge + 200 + phase);
            send(wake_bits, 1'b1);
            end_case();
        end

        begin_case("wake at the first accepted edge", 8'hB4, 40.0);
        idle_until(release_edge + FIRST_START);
        send(wake_bits, 1'b1);
        end_case();

        begin_case("wake one edge before arming", 8'hB4, 40.0);
        idle_until(release_edge + FIRST_START - 1);
        send(wake_bits, 1'b0);
        end_case();

        begin_case("ones widened by 2 samples", 8'hB4, 70.0);
        idle_until(release_edge + 210);
        load(wake_bits, 8);
        distort(2);
        play(1'b1);
        end_case();

        begin_case("ones narrowed by 2 samples", 8'hB4, 70.0);
        idle_until(release_edge + 210);
        load(wake_bits, 8);
        distort(-2);
        play(1'b1);
        end_case();

        // Vote window
        // Two wrong samples out of 3 to 5 turn a bit, and any number outside
        // them must not. Samples 0 to 2 of the start bit are left alone
        // because they move sample 0.
        for (int k = 0; k < 10; k++) begin
            begin_case($sformatf("bit %0d wrong outside samples 3 to 5", k), 8'hB4, 20.0 + 9.0 * k);
            idle_until(release_edge + 200);
            load(wake_bits, 8);
            flip(k, k == 0 ? 8'b1100_0000 : 8'b1100_0111);
            play(1'b1);
            end_case();

            foreach (vote_pairs[i]) begin
                begin_case($sformatf("bit %0d wrong in samples %s", k, vote_names[i]),
                           8'hB4, 20.0 + 9.0 * k);
                idle_until(release_edge + 200);
                load(wake_bits, 8);
                flip(k, vote_pairs[i]);
                play(1'b0);
                end_case();
            end
        end

        begin_case("start bit of 6 samples", 8'hB4, 80.0);
        idle_until(release_edge + 200);
        load(wake_bits, 8);
        buffer[6] = 1'b0;
        buffer[7] = 1'b0;
        play(1'b1);
        end_case();

        begin_case("stop bit 1", 8'hB4, 80.0);
        idle_until(release_edge + 200);
        send(wake_bits | 10'b1, 1'b0);
        end_case();

        // Near frames
        begin_case("near frame 0xB5", 8'hB4, 30.0);
        idle_until(release_edge + 200);
        send(near_bits, 1'b0);
        end_case();

        for (int i = 0; i < 8; i++) begin
            begin_case($sformatf("neighbour 0x%02h", 8'hB4 ^ (8'd1 << i)), 8'hB4, 10.0 + 12.0 * i);
            idle_until(release_edge + 200 + i);
            send(frame_of(8'hB4 ^ (8'd1 << i)), 1'b0);
            end_case();
        end

        // No carrier, and a slicer that rests high
        begin_case("no carrier", 8'hB4, 50.0);
        idle(600);
        end_case();

        begin_case("q high for 1.5 us from en", 8'hB4, 50.0);
        q = 1'b1;
        repeat (5) drive(1'b1);
        idle_until(release_edge + FIRST_START);
        send(wake_bits, 1'b1);
        end_case();

        begin_case("q high for 18 us from en", 8'hB4, 50.0);
        q = 1'b1;
        repeat (71) drive(1'b1);
        idle_until(release_edge + FIRST_START);
        send(wake_bits, 1'b1);
        end_case();

        // q stays high past the hold-off, so the zero run starts when q falls
        // after edge 120.
        begin_case("q high for 30 us, frame after 63 zeros", 8'hB4, 50.0);
        q = 1'b1;
        repeat (119) drive(1'b1);
        idle_until(release_edge + 120 + 64);
        send(wake_bits, 1'b0);
        end_case();

        begin_case("q high for 30 us, frame after 64 zeros", 8'hB4, 50.0);
        q = 1'b1;
        repeat (119) drive(1'b1);
        idle_until(release_edge + 120 + 65);
        send(wake_bits, 1'b1);
        end_case();

        // Hold-off ending inside the start bit of a frame for another node
        for (int phase = 0; phase < 8; phase++) begin
            begin_case($sformatf("0x36 under way at arming, phase %0d", phase),
                       8'hB0, 5.0 + 15.0 * phase);
            idle_until(release_edge + 89 + phase);
            send(midframe_bits, 1'b0);
            idle(200);
            end_case();
        end

        begin_case("0xB0 frame after quiet", 8'hB0, 25.0);
        idle_until(release_edge + 250);
        send(frame_of(8'hB0), 1'b1);
        end_case();

        // Back-to-back frames
        for (int stop = 6; stop <= 8; stop++) begin
            begin_case($sformatf("0x36 then wake, %0d-sample stop", stop), 8'hB4, 60.0);
            idle_until(release_edge + 200);
            load(midframe_bits, stop);
            play(1'b0);
            send(wake_bits, 1'b1);
            end_case();
        end

        begin_case("near then wake, 7-sample stop", 8'hB4, 95.0);
        idle_until(release_edge + 200);
        load(near_bits, 7);
        play(1'b0);
        send(wake_bits, 1'b1);
        end_case();

        // The first frame must still flag on its own sample 80
        begin_case("wake then near, 6-sample stop", 8'hB4, 60.0);
        idle_until(release_edge + 200);
        load(wake_bits, 6);
        play(1'b1);
        send(near_bits, 1'b0);
        end_case();

        begin_case("bad stop bit then wake", 8'hB4, 60.0);
        idle_until(release_edge + 200);
        send(midframe_bits | 10'b1, 1'b0);
        send(wake_bits, 1'b0);
        end_case();

        begin_case("2-sample glitch then wake", 8'hB4, 60.0);
        idle_until(release_edge + 200);
        repeat (2) drive(1'b1);
        repeat (5) drive(1'b0);
        send(wake_bits, 1'b0);
        idle(70);
        send(wake_bits, 1'b1);
        end_case();

        // Clearing by en or ready, and the bit order of addr
        begin_case("en falling clears flag", 8'hB4, 35.0);
        idle_until(release_edge + 200);
        send(wake_bits, 1'b1);
        idle(10);
        check(mismatches == 0 && flag === 1'b1, {current, ", flag high before en falls"});
        watching = 1'b0;
        en = 1'b0;
        #1;
        check(flag === 1'b0, current);

        begin_case("ready falling clears flag", 8'hB4, 35.0);
        idle_until(release_edge + 200);
        send(wake_bits, 1'b1);
        idle(10);
        check(mismatches == 0 && flag === 1'b1, {current, ", flag high before ready falls"});
        watching = 1'b0;
        ready = 1'b0;
        #1;
        check(flag === 1'b0, current);

        begin_case("reversed addr bus 0x2D", reversed(8'hB4), 45.0);
        idle_until(release_edge + 200);
        send(wake_bits, 1'b0);
        end_case();

        begin_case("node 0x2D, frame 0x2D", 8'h2D, 45.0);
        idle_until(release_edge + 200);
        send(frame_of(8'h2D), 1'b1);
        end_case();

        begin_case("node 0x00, frame 0x00", 8'h00, 45.0);
        idle_until(release_edge + 200);
        send(frame_of(8'h00), 1'b1);
        end_case();

        begin_case("node 0xFF, frame 0xFF", 8'hFF, 45.0);
        idle_until(release_edge + 200);
        send(frame_of(8'hFF), 1'b1);
        end_case();

        report();
    end

endmodule
