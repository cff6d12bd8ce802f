// =====================================================================================================================
// elmva_trim.sv: serial trim register of the offset DAC
// =====================================================================================================================
// VDDD domain (1.2 V). Frame: 5 bits, sign first (S M3 M2 M1 M0), taken on SCLK rising while SEN = 1.
// The fifth edge loads the code; a sixth edge in the same frame puts back the code held before the frame, so a
// long frame ends with the old code (the DAC sees the long frame's code for one SCLK period). A short frame
// never reaches the fifth edge. SDO is the shift register's last stage: a frame shifts the one before it out.

module elmva_trim (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen,
    input  logic       sdi,
    output logic       sdo,
    output logic       ts,
    output logic [3:0] tm
);

    // ---- frame state -----------------------------------------------------------------------------------------------
    logic [4:0] shift;     // S M3 M2 M1 M0 as they arrive
    logic [2:0] edges;     // SCLK edges in this frame, held at 6
    logic [4:0] code;      // {TS, TM3..TM0}
    logic [4:0] held;      // the code before this frame's fifth edge

    // SEN low ends a frame: the edge count restarts. always_comb, not a continuous assignment: it runs once at
    // time zero after the registers' processes start, so a clear held low from power-up is seen in simulation.
    logic frame_n;
    always_comb frame_n = rst_n & sen;

    // ---- edge count: cleared between frames --------------------------------------------------------------------------
    always_ff @(posedge sclk or negedge frame_n)
        if (!frame_n)          edges <= 3'd0;
        else if (edges != 3'd6) edges <= edges + 3'd1;

    // ---- shift register ----------------------------------------------------------------------------------------------
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)   shift <= 5'd0;
        else if (sen) shift <= {shift[3:0], sdi};

    // ---- code: loaded on the fifth edge, put back on the sixth --------------------------------------------------------
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            code <= 5'd0;
            held <= 5'd0;
        end else if (sen && edges == 3'd4) begin
            code <= {shift[3:0], sdi};
            held <= code;
        end else if (sen && edges == 3'd5) begin
            code <= held;
        end

    assign sdo = shift[4];
    assign ts  = code[4];
    assign tm  = code[3:0];

endmodule
