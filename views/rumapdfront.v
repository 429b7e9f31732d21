// ---------------------------------------------------------------------------
// rumapdfront.v   black-box stub of the macro for chip integration
// ---------------------------------------------------------------------------
// Port names follow the macro's LEF and GDS pins. The behaviour is in the
// real-number model, model/rumapdfront.sv.
(* blackbox *)
module rumapdfront (
`ifdef USE_POWER_PINS
    inout  wire vdd,
    inout  wire vss,
`endif
    input  wire apd,
    input  wire vcm,
    output wire outp,
    output wire outn,
    input  wire pd,
    input  wire lg,
    input  wire trim0,
    input  wire trim1,
    input  wire trim2,
    input  wire trim3,
    input  wire trim4
);
endmodule
