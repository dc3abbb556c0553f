// A precision of 1 ns lets ngspice's d_cosim step back by less than a tick after
// an output event. The Icarus shim prints an error for any step back beyond one
// tick, 12.9 ps was seen with 1 ps ticks, and signoff voids a run on such a line.
`timescale 1ns/1ns

// Address correlator of the wake-up channel. It registers the slicer output on
// the falling edge of the 4 MHz clock, stays disarmed for a hold-off after reset
// and then waits for 64 zero samples before it takes a 1 as the start of a frame.
// Each of the ten bits (start, address MSB first, stop) is the majority of its
// samples 3 to 5, and a frame that passes every check sets flag on the edge that
// registers sample 80; flag then holds until reset.
module correlator (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       q,
    input  logic [7:0] addr,
    output logic       flag
);

    localparam logic [6:0] HOLDOFF_CLOCKS = 7'd96;
    localparam logic [6:0] ARM_ZEROS = 7'd64;
    localparam logic [6:0] LAST_VOTE = 7'd77;

    logic       reset_n;
    logic       sample;
    logic [6:0] holdoff;
    logic [6:0] zeros;
    logic       receiving;
    logic       waived;
    logic [6:0] position;
    logic [1:0] votes;
    logic       framing_ok;
    logic       address_ok;
    logic [1:0] pending;
    logic       verdict;

    logic [3:0] bit_index;
    logic [2:0] offset;
    logic [9:0] pattern;
    logic       majority;
    logic       expected;
    logic       stop_ok;

    // Reset while either input is low, so flip-flops that powered up in any
    // state are cleared before the supply and bias are good.
    assign reset_n = en & ready;

    // Bit vote
    assign bit_index = position[6:3];
    assign offset = position[2:0];
    assign pattern = {1'b1, addr, 1'b0};
    assign expected = pattern[4'd9 - bit_index];
    assign majority = (votes[1] & votes[0]) | (votes[1] & sample) | (votes[0] & sample);
    assign stop_ok = framing_ok & ~majority;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample <= 1'b0;
            holdoff <= '0;
            zeros <= '0;
            receiving <= 1'b0;
            waived <= 1'b0;
            position <= '0;
            votes <= '0;
            framing_ok <= 1'b0;
            address_ok <= 1'b0;
            pending <= '0;
            verdict <= 1'b0;
            flag <= 1'b0;
        end else begin
            // No synchroniser on q. The slicer latch decided on the rising
            // edge and has had half a clock to resolve.
            sample <= q;

            // The verdict is known at sample 77 but is released on the edge
            // that registers sample 80. It is timed apart from the frame
            // counter because the next frame may already start at sample 78.
            if (pending != 2'd0)
                pending <= pending - 2'd1;
            if (pending == 2'd1 && verdict)
                flag <= 1'b1;

            if (holdoff != HOLDOFF_CLOCKS) begin
                holdoff <= holdoff + 7'd1;
            end else if (receiving) begin
                // Frame
                position <= position + 7'd1;
                if (offset == 3'd3)
                    votes[1] <= sample;
                if (offset == 3'd4)
                    votes[0] <= sample;
                if (offset == 3'd5) begin
                    if (bit_index == 4'd0 || bit_index == 4'd9)
                        framing_ok <= framing_ok & (majority == expected);
                    else
                        address_ok <= address_ok & (majority == expected);
                end

                // End of frame
                // A frame with good start and stop bits waives the zero run, so
                // the next frame may follow after a stop bit that the chain has
                // cut to 6 or 7 samples.
                if (position == LAST_VOTE) begin
                    receiving <= 1'b0;
                    waived <= stop_ok;
                    verdict <= stop_ok & address_ok;
                    pending <= 2'd2;
                    zeros <= '0;
                end
            end else if (sample) begin
                // Start bit
                if (waived || zeros == ARM_ZEROS) begin
                    receiving <= 1'b1;
                    position <= 7'd1;
                    framing_ok <= 1'b1;
                    address_ok <= 1'b1;
                    waived <= 1'b0;
                end
                zeros <= '0;
            end else if (zeros != ARM_ZEROS) begin
                zeros <= zeros + 7'd1;
            end
        end
    end

endmodule
