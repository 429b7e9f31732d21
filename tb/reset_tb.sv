// ---------------------------------------------------------------------------
// reset_tb.sv   unknown outputs after power-down from an unknown start
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module reset_tb;

    // Every logic input starts unknown and only pd is ever driven, so lg
    // stays unknown throughout. The real inputs are sources that cannot be X,
    // so they get their levels.
    logic       pd;
    logic       rdy;
    logic       lg;
    logic [4:0] trim;
    logic       hold;
    logic       hold_b;
    logic       bias_en;
    logic       range_low;
    logic       range_low_b;
    logic [3:0] src_en_b;
    logic [3:0] snk_en;

    real apd = 0.0;
    real vcm = 0.6;
    real outp;
    real outn;

    ctrl logic_alone (.*);

    rumapdfront channel (
        .apd  (apd),
        .pd   (pd),
        .lg   (lg),
        .trim (trim),
        .vcm  (vcm),
        .outp (outp),
        .outn (outn)
    );

    function automatic integer unknown_bits(input logic [12:0] value);
        integer count = 0;
        for (int index = 0; index < 13; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic integer unknown_reals(input real first, input real second);
        return (first != first) + (second != second);
    endfunction

    integer ctrl_before;
    integer model_before;
    integer ctrl_after;
    integer model_after;

    initial begin
        #10000;
        ctrl_before  = unknown_bits({hold, hold_b, bias_en, range_low, range_low_b,
                                     src_en_b, snk_en});
        model_before = unknown_reals(outp, outn);

        pd = 1'b1;
        #100000;
        ctrl_after  = unknown_bits({hold, hold_b, bias_en, range_low, range_low_b,
                                    src_en_b, snk_en});
        model_after = unknown_reals(outp, outn);

        $display("# before pd: %0d of 13 ctrl outputs unknown, %0d of 2 model outputs NaN",
                 ctrl_before, model_before);
        $display({"# after pd: hold %b hold_b %b bias_en %b range_low %b range_low_b %b",
                  " src_en_b %b snk_en %b, outp %g outn %g"},
                 hold, hold_b, bias_en, range_low, range_low_b, src_en_b, snk_en, outp, outn);
        $display("unknown_before = %0d", ctrl_before + model_before);
        $display("unknown_ctrl = %0d", ctrl_after);
        $display("unknown_model = %0d", model_after);
        $finish;
    end

endmodule
