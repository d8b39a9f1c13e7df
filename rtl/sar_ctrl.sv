// SAR controller for the spread-second-capacitor DAC.
// A 14-state counter runs one conversion: three clocks of track, the first decision with no
// DAC move, the spread-second-capacitor step, eight merged-capacitor steps and the output
// clock. Each decision is taken from the comparator's set-reset latch at the rising edge after
// the comparator evaluated, and the DAC is moved at that same edge.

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
    logic       first;

    // bit decided in the clock that just ended, and the driver moved for it
    assign index = 4'd12 - step;

    // the decision of the evaluation that just ended: 1 when the P top plate was higher
    logic decision;
    assign decision = cmp_p & ~cmp_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= LAST;
            bits     <= '0;
            first    <= 1'b1;
            sample   <= 1'b0;
            clkc_en  <= 1'b0;
            slow_cmp <= 1'b0;
            p_msb    <= 1'b0;
            n_msb    <= 1'b0;
            p_up     <= '1;
            n_up     <= '1;
            p_dn     <= '0;
            n_dn     <= '0;
            dout     <= '0;
            valid    <= 1'b0;
        end else begin
            step  <= (step == LAST) ? 4'd0 : step + 4'd1;
            valid <= 1'b0;

            case (step)
                // entering clock 0: track starts, plates reset, mode taken
                LAST: begin
                    sample   <= 1'b1;
                    clkc_en  <= 1'b0;
                    slow_cmp <= slow;
                    p_msb    <= 1'b0;
                    n_msb    <= 1'b0;
                    p_up     <= '1;
                    n_up     <= '1;
                    p_dn     <= '0;
                    n_dn     <= '0;
                end

                // entering clock 3: hold, first decision on the sampled input
                4'd2: begin
                    sample  <= 1'b0;
                    clkc_en <= 1'b1;
                end

                // entering clock 4: spread-second-capacitor step after D9
                4'd3: begin
                    bits[9] <= decision;
                    p_up    <= '0;
                    n_up    <= '0;
                    p_msb   <= ~decision;
                    n_msb   <= decision;
                end

                // entering clock 13: last decision, output registered
                4'd12: begin
                    clkc_en <= 1'b0;
                    dout    <= {bits[9:1], decision};
                    valid   <= ~first;
                    first   <= 1'b0;
                end

                default: begin
                    // entering clocks 5 to 12: merged-capacitor step
                    if (step >= 4'd4 && step <= 4'd11) begin
                        bits[index] <= decision;
                        if (decision) begin
                            p_dn[index] <= 1'b1;
                            n_up[index] <= 1'b1;
                        end else begin
                            p_up[index] <= 1'b1;
                            n_dn[index] <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
