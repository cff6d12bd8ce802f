// =====================================================================================================================
// elmva_trim_tb.sv: self-checking bench of the trim register
// =====================================================================================================================
// The reference model below follows the frame as the architecture states it, not the RTL: five bits, sign first, on
// SCLK rising while SEN = 1; the fifth edge loads the code, the sixth puts back the code held before the frame, later
// edges change nothing; SEN low ends a frame; RST_N low clears the code, empties the shift path and ends the frame.
// SDO gives the bit shifted in five edges earlier (0 before five bits since reset).
// The bench drives SDI, SEN and RST_N while SCLK is low, as the controller does on the falling edge.

`timescale 1ns / 1ps

module elmva_trim_tb;

    // ---- device under test --------------------------------------------------------------------------------------
    logic       rst_n = 1'b1;       // pins driven from time zero: SEN low holds the edge count's clear
    logic       sclk  = 1'b0;
    logic       sen   = 1'b0;
    logic       sdi   = 1'b0;
    logic       sdo;
    logic       ts;
    logic [3:0] tm;

    elmva_trim dut (.rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .sdo(sdo), .ts(ts), .tm(tm));

    // ---- run control --------------------------------------------------------------------------------------------
    real    t_half   = 20.0;          // half SCLK period: 25 MHz
    integer seed     = 32'h0e1a_5eed; // fixed seed of the random frames
    integer checks   = 0;
    integer failures = 0;
    string  phase    = "power-up";

    // ---- reference model ----------------------------------------------------------------------------------------
    bit [4:0] m_code;                 // {TS, TM}
    bit [4:0] m_before;               // code when the frame began
    int       m_edges;                // edges in this frame
    bit       m_frame[$];             // bits of this frame, first first
    bit       m_hist[$];              // every bit shifted since reset, oldest first

    function automatic bit m_sdo();
        return (m_hist.size() >= 5) ? m_hist[m_hist.size() - 5] : 1'b0;
    endfunction

    task automatic m_reset();
        m_code  = 5'd0;
        m_edges = 0;
        m_frame.delete();
        m_hist.delete();
    endtask

    task automatic m_end_frame();
        m_edges = 0;
        m_frame.delete();
    endtask

    task automatic m_rise(input bit d);
        if (m_edges == 0) m_before = m_code;
        m_edges++;
        m_hist.push_back(d);
        if (m_hist.size() > 8) void'(m_hist.pop_front());
        m_frame.push_back(d);
        if (m_edges == 5) m_code = {m_frame[0], m_frame[1], m_frame[2], m_frame[3], m_frame[4]};
        else if (m_edges == 6) m_code = m_before;
    endtask

    // ---- comparison -------------------------------------------------------------------------------------------
    task automatic check(input string where);
        bit [4:0] got_code = {ts, tm};
        checks++;
        if ({ts, tm} !== m_code || sdo !== m_sdo()) begin
            failures++;
            $display("FAIL %0s (SCLK %0.0f ns) %0s at %0t: ts/tm %b%b (model %b) sdo %b (model %b)",
                     phase, 2.0 * t_half, where, $time, ts, tm, m_code, sdo, m_sdo());
        end
    endtask

    // ---- pin actions --------------------------------------------------------------------------------------------
    // One SCLK period: inputs set while SCLK is low, rising edge, outputs checked half a half period later.
    task automatic edge_bit(input bit d);
        sdi = d;
        #(t_half);
        sclk = 1'b1;
        if (sen && rst_n) m_rise(d);
        #(t_half / 2);
        check("after edge");
        #(t_half / 2);
        sclk = 1'b0;
    endtask

    task automatic sen_low();
        sen = 1'b0;
        m_end_frame();
        #(t_half / 2);
        check("after SEN low");
    endtask

    task automatic sen_high();
        sen = 1'b1;
        #(t_half / 2);
        check("after SEN high");
    endtask

    task automatic pulse_reset();
        rst_n = 1'b0;
        m_reset();
        #(t_half / 2);
        check("in reset");
        rst_n = 1'b1;
        #(t_half / 2);
        check("after reset");
    endtask

    // A frame of n edges (n <= 32) carrying bits (first first); SEN falls after it.
    task automatic frame_long(input bit [31:0] bits, input int n);
        sen_high();
        for (int i = 0; i < n; i++) edge_bit(bits[31 - i]);
        sen_low();
    endtask

    task automatic frame(input bit [7:0] bits, input int n);
        frame_long({bits, 24'd0}, n);
    endtask

    function automatic bit [4:0] code_bits(input int c);
        // c in -15..15; -0 is written with code_bits_neg0
        return (c < 0) ? {1'b1, 4'(-c)} : {1'b0, 4'(c)};
    endfunction

    task automatic write5(input bit [4:0] f);
        frame({f, 3'b000}, 5);
    endtask

    // Controller's view: SDO read on each falling edge before a rising edge gives the previous frame, S first.
    task automatic readback(input bit [4:0] prev, input bit [4:0] next);
        bit [4:0] got;
        sen_high();
        for (int i = 0; i < 5; i++) begin
            got[4 - i] = sdo;
            edge_bit(next[4 - i]);
        end
        sen_low();
        checks++;
        if (got !== prev) begin
            failures++;
            $display("FAIL %0s (SCLK %0.0f ns) SDO readback at %0t: %b (written %b)", phase, 2.0 * t_half, $time, got, prev);
        end
    endtask

    // ---- directed frames -------------------------------------------------------------------------------------------
    task automatic directed();
        bit [4:0] f, g;
        int       long_n[4] = '{9, 12, 13, 20};

        phase = "codes";
        for (int c = -15; c <= 15; c++) write5(code_bits(c));
        write5(5'b1_0000);                          // -0
        write5(code_bits(7));

        phase = "short frames";
        for (int n = 0; n <= 4; n++) begin
            frame(8'b1010_1101, n);
            frame(8'b0111_1111, n);
        end

        phase = "long frames";
        for (int n = 6; n <= 8; n++) begin
            write5(code_bits(-5));
            frame(8'b0101_1110, n);
            frame(8'b1111_1111, n);
        end
        foreach (long_n[k]) begin                     // past any edge counter's wrap
            write5(code_bits(6));
            frame_long(32'h5A5A_5A5A, long_n[k]);
            frame_long(32'hFFFF_FFFF, long_n[k]);
        end

        phase = "SEN dropped";
        write5(code_bits(3));
        for (int n = 1; n <= 4; n++) begin
            sen_high();
            for (int i = 0; i < n; i++) edge_bit(1'b1);
            sen_low();
            for (int i = 0; i < 3; i++) edge_bit(1'b1);   // SCLK runs on with SEN low: nothing shifts
            write5(code_bits(-n));
        end

        phase = "reset in frame";
        for (int n = 0; n <= 6; n++) begin
            write5(code_bits(11));
            sen_high();
            for (int i = 0; i < n; i++) edge_bit(i[0]);
            pulse_reset();                            // SEN stays high: the edges after it start a frame
            for (int i = 0; i < 5; i++) edge_bit(1'b1);
            sen_low();
        end
        write5(code_bits(0));

        phase = "back to back";
        for (int c = -15; c <= 15; c += 5) begin
            f = code_bits(c);
            sen = 1'b1;
            m_end_frame();
            for (int i = 0; i < 5; i++) edge_bit(f[4 - i]);
            sen = 1'b0;                               // SEN low for one quarter period, SCLK low
            m_end_frame();
            #(t_half / 2);
            check("between frames");
        end

        phase = "SDO readback";
        g = 5'b1_0110;
        write5(g);
        for (int i = 0; i < 8; i++) begin
            f = {i[0], ~i[1], i[2], 1'b1, ~i[0]};
            readback(g, f);
            g = f;
        end
    endtask

    // ---- random frames ---------------------------------------------------------------------------------------------
    task automatic random_frames(input int count);
        int unsigned r;
        int          n;
        bit [31:0]   bits;
        phase = "random";
        for (int k = 0; k < count; k++) begin
            r = $random(seed);
            case (r[3:0])                              // frame length: mostly 5
                4'd0:          n = 0;
                4'd1:          n = 1 + r[5:4];
                4'd2:          n = 6 + (r[5:4] % 3);
                4'd15:         n = 9 + r[20:17];      // 9 to 24 edges
                4'd3, 4'd4:    n = 4 + r[4];
                default:       n = 5;
            endcase
            bits = $random(seed);
            if (r[11:7] == 5'd0) begin                // one frame in 32 carries a reset
                sen_high();
                for (int i = 0; i < n / 2; i++) edge_bit(bits[31 - i]);
                pulse_reset();
                sen_low();
            end else begin
                frame_long(bits, n);
            end
            if (r[15:13] == 3'd0) edge_bit(r[16]);    // SCLK runs with SEN low
        end
    endtask

    // ---- run -------------------------------------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(t_half);
        phase = "power-up";
        pulse_reset();

        t_half = 20.0;                                // 25 MHz
        directed();
        random_frames(400);

        t_half = 500.0;                               // 1 MHz
        phase = "slow clock";
        directed();
        random_frames(100);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("bench done");
        $finish;
    end

endmodule
