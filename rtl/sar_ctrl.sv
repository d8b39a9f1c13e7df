// SAR controller for the spread-second-capacitor DAC.
// A 14-state counter runs one conversion: three clocks of track, the first decision with no
// DAC move, the spread-second-capacitor step, eight merged-capacitor steps and the output
// clock. At the rising edge after each evaluation the comparator's latched decision is taken
// into that step's own bit flop, the only register that samples it, and the DAC lines are
// decoded from the bit flops and flags set at the same edge, so a late decision can never be
// stored one way and move the DAC the other. rst_n is asserted asynchronously and released
// through two flops, so the first step after a release always comes two clocks later.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       sample,
    output logic       clkc_en,
    output logic       slow_cmp,
    output logic       p_msb,
    output logic [8:0] p_up,
    output logic [8:0] p_dn,
    output logic       n_msb,
    output logic [8:0] n_up,
    output logic [8:0] n_dn,
    output logic [9:0] dout,
    output logic       valid
);

    localparam logic [3:0] LAST = 4'd13;

    logic [3:0] step;
    logic [3:0] index;
    logic [9:1] bits;
    logic [8:1] moved;
    logic       track_plates;
    logic       first;
    logic [1:0] reset_sync;
    logic       run_n;

    // bit decided in the clock that just ended, and the driver moved for it
    assign index = 4'd12 - step;

    // the decision of the evaluation that just ended: 1 when the P top plate was higher
    logic decision;
    assign decision = cmp_p & ~cmp_n;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run_n = reset_sync[1];

    // sequencer
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            step         <= LAST;
            track_plates <= 1'b1;
            first        <= 1'b1;
            sample       <= 1'b0;
            clkc_en      <= 1'b0;
            slow_cmp     <= 1'b0;
            dout         <= '0;
            valid        <= 1'b0;
        end else begin
            step  <= (step == LAST) ? 4'd0 : step + 4'd1;
            valid <= 1'b0;

            case (step)
                // entering clock 0: track starts, plates reset, mode taken
                LAST: begin
                    sample       <= 1'b1;
                    track_plates <= 1'b1;
                    slow_cmp     <= slow;
                end

                // entering clock 3: hold, first decision on the sampled input
                4'd2: begin
                    sample  <= 1'b0;
                    clkc_en <= 1'b1;
                end

                // entering clock 4: spread-second-capacitor step after D9
                4'd3: track_plates <= 1'b0;

                // entering clock 13: D0 moves nothing, so dout[0] is its bit flop
                4'd12: begin
                    clkc_en <= 1'b0;
                    dout    <= {bits[9:1], decision};
                    valid   <= ~first;
                    first   <= 1'b0;
                end

                default: ;
            endcase
        end
    end

    // bit register and merged-capacitor flags
    // These flops have no reset because track_plates holds every DAC line from reset until
    // they are cleared at clock 1, when it is still high and the clear cannot reach a line.
    always_ff @(posedge clk) begin
        if (step == 4'd0) begin
            bits  <= '0;
            moved <= '0;
        end else if (step == 4'd3) begin
            bits[9] <= decision;
        end else if (step >= 4'd4 && step <= 4'd11) begin
            bits[index]  <= decision;
            moved[index] <= 1'b1;
        end
    end

    // DAC lines
    // A line that follows an inverted bit (p_msb, p_up, n_dn) can pulse for the skew between two
    // flops at its step's edge when the decision is 1, because its bit falls as its flag rises.
    // At every other edge the inputs of a line that change all move it the same way, or
    // track_plates holds it.
    assign p_msb = ~track_plates & ~bits[9];
    assign n_msb = ~track_plates & bits[9];

    assign p_up = {{8{track_plates}} | (moved & ~bits[8:1]), track_plates};
    assign p_dn = {{8{~track_plates}} & bits[8:1], 1'b0};
    assign n_up = {{8{track_plates}} | bits[8:1], track_plates};
    assign n_dn = {{8{~track_plates}} & moved & ~bits[8:1], 1'b0};

endmodule
