// Reset test of sar_ctrl: unknown output bits from power-up through reset and after it.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam real HALF = 17.857;
    localparam int OUTPUT_BITS = 52;

    logic clk;
    logic rst_n;
    logic slow;
    logic cmp_p_drive;
    logic cmp_n_drive;
    logic latch_driven;

    // The decision latch has no defined level until its supply is up, so it is left
    // undriven for the first clocks of reset.
    wire cmp_p = latch_driven ? cmp_p_drive : 1'bz;
    wire cmp_n = latch_driven ? cmp_n_drive : 1'bz;

    logic       sample, clkc_en, slow_cmp, p_msb, n_msb, valid;
    logic [8:0] p_up, p_dn, n_up, n_dn;
    logic [9:0] dout;

    sar_ctrl dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .sample(sample), .clkc_en(clkc_en), .slow_cmp(slow_cmp),
        .p_msb(p_msb), .p_up(p_up), .p_dn(p_dn),
        .n_msb(n_msb), .n_up(n_up), .n_dn(n_dn),
        .dout(dout), .valid(valid)
    );

    wire [OUTPUT_BITS-1:0] outputs = {sample, clkc_en, slow_cmp, p_msb, p_up, p_dn,
                                      n_msb, n_up, n_dn, dout, valid};

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int check_points = 0;

    function automatic string bit_name(int position);
        if (position == 51) return "sample";
        if (position == 50) return "clkc_en";
        if (position == 49) return "slow_cmp";
        if (position == 48) return "p_msb";
        if (position >= 39) return $sformatf("p_up[%0d]", position - 39);
        if (position >= 30) return $sformatf("p_dn[%0d]", position - 30);
        if (position == 29) return "n_msb";
        if (position >= 20) return $sformatf("n_up[%0d]", position - 20);
        if (position >= 11) return $sformatf("n_dn[%0d]", position - 11);
        if (position >= 1) return $sformatf("dout[%0d]", position - 1);
        return "valid";
    endfunction

    task automatic check(input string label);
        int count = 0;
        check_points++;
        for (int position = 0; position < OUTPUT_BITS; position++) begin
            if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
                unknown[position] = 1'b1;
                count++;
            end
        end
        if (count > 0) $display("check %s: %0d unknown", label, count);
    endtask

    // one clock: a check after the rising edge and one in the low phase
    task automatic clock_with_checks(input string label, input bit release_in_low);
        clk = 1'b1;
        #1 check({label, " high"});
        #(HALF - 1) clk = 1'b0;
        #(HALF / 2) check({label, " low"});
        if (release_in_low) rst_n = 1'b1;
        #(HALF / 2);
    endtask

    initial begin
        clk = 1'b0;
        latch_driven = 1'b0;
        cmp_p_drive = 1'b0;
        cmp_n_drive = 1'b1;

        // power-up with reset low, the latch not yet driven
        #0.001 rst_n = 1'b0;
        slow = 1'b0;
        #(HALF);
        for (int clock = 0; clock < 2; clock++)
            clock_with_checks($sformatf("reset %0d, latch undriven", clock), 1'b0);

        // the latch settles while reset is held
        latch_driven = 1'b1;
        for (int clock = 2; clock < 4; clock++)
            clock_with_checks($sformatf("reset %0d", clock), clock == 3);

        // released: past the first output clock, the latch toggling each clock
        for (int clock = 0; clock < 18; clock++) begin
            clock_with_checks($sformatf("run %0d", clock), 1'b0);
            {cmp_p_drive, cmp_n_drive} = clock % 3 == 0 ? 2'b10 : 2'b01;
        end

        // reset again in the middle of a conversion, in the high phase
        clk = 1'b1;
        #(HALF / 2) rst_n = 1'b0;
        #1 check("reset asserted while clk is high");
        #(HALF / 2 - 1) clk = 1'b0;
        #(HALF);
        for (int clock = 0; clock < 2; clock++)
            clock_with_checks($sformatf("second reset %0d", clock), clock == 1);
        for (int clock = 0; clock < 4; clock++)
            clock_with_checks($sformatf("second run %0d", clock), 1'b0);

        for (int position = OUTPUT_BITS - 1; position >= 0; position--)
            if (unknown[position]) $display("unknown output %s", bit_name(position));
        $display("check_points = %0d", check_points);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
