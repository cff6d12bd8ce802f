// =====================================================================================================================
// elmva_trim_reset.sv: reset test of the trim register in Icarus
// =====================================================================================================================
// Five copies start from power-up (every register unknown) with their pins in different states; each gets RST_N low
// then high. Every output bit that is x or z at a check counts, as does a known code other than 0 while no frame of
// a non-zero code has been sent (SDI stays 0 after power-up, so any frame loads +0). Copy 3's RST_N goes from
// unknown to low at 1 ns: a variable's initial value is no event, so a clear declared low would never be seen.

`timescale 1ns / 1ps

module elmva_trim_reset;

    localparam int  N      = 5;
    localparam real T_HALF = 20.0;            // 25 MHz SCLK

    // ---- pins of each copy ------------------------------------------------------------------------------------------
    //  0: SCLK idle low, SEN low; pins driven from time 0, RST_N high first
    //  1: SCLK toggling, SEN low, SDI toggling before reset
    //  2: SCLK toggling, SEN high before, during and after reset
    //  3: SCLK idle high, SEN high; RST_N driven low from power-up
    //  4: SCLK toggling, SEN low in reset, high after it
    logic         rst_n [N];
    logic         sclk  [N];
    logic         sen   [N];
    logic         sdi   [N];
    logic         sdo   [N];
    logic         ts    [N];
    logic [3:0]   tm    [N];

    for (genvar i = 0; i < N; i++) begin : copy
        elmva_trim dut (.rst_n(rst_n[i]), .sclk(sclk[i]), .sen(sen[i]), .sdi(sdi[i]),
                        .sdo(sdo[i]), .ts(ts[i]), .tm(tm[i]));
    end

    // ---- power-up states -------------------------------------------------------------------------------------------
    initial begin
        rst_n[0] = 1'b1; sclk[0] = 1'b0; sen[0] = 1'b0; sdi[0] = 1'b0;
        rst_n[1] = 1'b1; sclk[1] = 1'b0; sen[1] = 1'b0; sdi[1] = 1'b1;
        rst_n[2] = 1'b1; sclk[2] = 1'b0; sen[2] = 1'b1; sdi[2] = 1'b1;
        rst_n[3] = 1'bx; sclk[3] = 1'b1; sen[3] = 1'b1; sdi[3] = 1'b0;
        rst_n[4] = 1'b1; sclk[4] = 1'b0; sen[4] = 1'b0; sdi[4] = 1'b1;
        #1 rst_n[3] = 1'b0;
    end

    // ---- free-running SCLK on copies 1, 2 and 4 ---------------------------------------------------------------------
    always #(T_HALF) begin
        sclk[1] = ~sclk[1];
        sclk[2] = ~sclk[2];
        sclk[4] = ~sclk[4];
    end

    // ---- checks ------------------------------------------------------------------------------------------------------
    integer checks    = 0;
    integer unknown   = 0;
    integer code_errs = 0;

    task automatic check_all(input string when);
        for (int i = 0; i < N; i++) begin
            logic [5:0] o = {sdo[i], ts[i], tm[i]};
            int         bad = 0;
            for (int b = 0; b < 6; b++) if (o[b] !== 1'b0 && o[b] !== 1'b1) bad++;
            checks++;
            unknown += bad;
            if (bad) $display("UNKNOWN copy %0d %0s at %0t: sdo %b ts %b tm %b", i, when, $time, sdo[i], ts[i], tm[i]);
            if (!bad && {ts[i], tm[i]} != 5'd0) begin
                code_errs++;
                $display("CODE copy %0d %0s at %0t: ts %b tm %b", i, when, $time, ts[i], tm[i]);
            end
        end
    endtask

    // ---- sequence ----------------------------------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100;                                      // power-up: inputs as above, registers unknown
        for (int i = 0; i < N; i++) if (i != 3) rst_n[i] = 1'b0;
        for (int i = 0; i < N; i++) sdi[i] = 1'b0; // no non-zero code is sent from here on
        #50  check_all("in reset");
        #150 check_all("in reset, later");
        for (int i = 0; i < N; i++) rst_n[i] = 1'b1;
        #5   check_all("just after reset");
        for (int k = 0; k < 5; k++) #(2 * T_HALF) check_all("after reset, SEN as at power-up");
        sen[4] = 1'b1;                             // copy 4: SEN high after reset
        sen[0] = 1'b1;                             // copy 0: SEN high with SCLK idle
        for (int k = 0; k < 10; k++) #(2 * T_HALF) check_all("after reset, SEN high");
        sen[2] = 1'b0; sen[3] = 1'b0; sen[4] = 1'b0;
        for (int k = 0; k < 5; k++) #(2 * T_HALF) check_all("after reset, SEN low");
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("code_errors = %0d", code_errs);
        $display("bench done");
        $finish;
    end

endmodule
