// ---------------------------------------------------------------------------
// ctrl.sv   power-down, hold and trim enable logic
// ---------------------------------------------------------------------------
module ctrl (
    input  logic       pd,
    input  logic       rdy,
    input  logic       lg,
    input  logic [4:0] trim,
    output logic       hold,
    output logic       hold_b,
    output logic       bias_en,
    output logic       range_low,
    output logic       range_low_b,
    output logic [3:0] src_en_b,
    output logic [3:0] snk_en
);

    // hold until the bias is valid
    assign bias_en = ~pd;
    assign hold    = pd | ~rdy;
    assign hold_b  = ~hold;

    // low range only while awake, so R_S_low draws nothing from vcm in hold
    assign range_low   = hold_b & lg;
    assign range_low_b = ~range_low;

    // sign and magnitude: trim[4] low sources current, high sinks it
    assign src_en_b = ~({4{hold_b & ~trim[4]}} & trim[3:0]);
    assign snk_en   =   {4{hold_b &  trim[4]}} & trim[3:0];

endmodule
