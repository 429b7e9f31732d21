// ---------------------------------------------------------------------------
// bandwidth_tb.sv   sine and step response of the model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

// The model's parameters come as defines from the command file that the
// model bench writes for its corner.
module bandwidth_tb;

    // ---- sweep ------------------------------------------------------------
    localparam real    PS         = 1.0e12;
    localparam real    TWO_PI     = 6.283185307179586;
    localparam real    AMPLITUDE  = 1.0e-6;
    localparam real    STEP_SIZE  = 10.0e-6;
    localparam real    MIDBAND    = 1.0e6;
    localparam real    LOWEST     = 10.0e6;
    localparam integer PER_DECADE = 50;
    localparam integer DECADES    = 2;
    localparam integer PERIODS    = 4;
    localparam integer LEAST      = 64;
    localparam real    SETTLE     = 30.0*2.0*`Q/`OMEGA0;

    real        apd  = 0.0;
    real        vcm  = `VCM;
    logic       pd   = 1'b1;
    logic       lg   = 1'b0;
    logic [4:0] trim = 5'b00000;
    real        outp, outn;

    rumapdfront #(
        .ZT        (`ZT),
        .OMEGA0    (`OMEGA0),
        .Q         (`Q),
        .OMEGA_P   (`OMEGA_P),
        .RQ        (`RQ),
        .CPD       (`CPD),
        .VSWING    (`VSWING),
        .TRIM_STEP (`TRIM_STEP),
        .VOUT      (`VOUT),
        .OFFSET    (`OFFSET),
        .STEP      (`STEP)
    ) dut (
        .apd  (apd),
        .pd   (pd),
        .lg   (lg),
        .trim (trim),
        .vcm  (vcm),
        .outp (outp),
        .outn (outn)
    );

    // ---- one frequency ----------------------------------------------------
    // The drive changes every dt, at most a quarter of a model step, so the
    // model samples it within that of the sine, and the output is read half
    // way between changes. The correlation over whole periods
    // gives the complex response; the settling time is skipped first.
    task response(input real frequency);
        real    period, dt, phase, vdiff, in_phase, quadrature;
        integer samples, skipped, window, k;
        period  = PS/frequency;
        samples = $rtoi($ceil(4.0*period/(`STEP*PS)));
        if (samples < LEAST)
            samples = LEAST;
        dt         = period/samples;
        skipped    = $rtoi($ceil(SETTLE*PS/dt));
        window     = PERIODS*samples;
        in_phase   = 0.0;
        quadrature = 0.0;
        for (k = 0; k < skipped + window; k = k + 1) begin
            apd = AMPLITUDE*$sin(TWO_PI*(k % samples)/samples);
            #(dt/2.0);
            if (k >= skipped) begin
                phase      = TWO_PI*((k % samples) + 0.5)/samples;
                vdiff      = outp - outn;
                in_phase   = in_phase + vdiff*$sin(phase);
                quadrature = quadrature + vdiff*$cos(phase);
            end
            #(dt/2.0);
        end
        apd = 0.0;
        $display("result response %.9e %.9e %.9e", frequency,
                 2.0*in_phase/(window*AMPLITUDE), 2.0*quadrature/(window*AMPLITUDE));
    endtask

    // ---- step -----------------------------------------------------------------
    // 10 uA with a 1 ns edge, as the transistors' step bench drives it
    task step_response;
        real base, lowest, ending, vdiff;
        integer k;
        base = outp - outn;
        for (k = 1; k <= 200; k = k + 1) begin
            apd = STEP_SIZE*k/200.0;
            #(5.0);
        end
        lowest = base;
        ending = 0.0;
        for (k = 0; k < 100000; k = k + 1) begin
            #(1.0);
            vdiff = outp - outn;
            if (vdiff < lowest)
                lowest = vdiff;
            if (k >= 80000)
                ending = ending + vdiff/20000.0;
        end
        $display("result step %.9e %.9e %.9e", base, ending, lowest);
        apd = 0.0;
        #(SETTLE*PS);
    endtask

    // ---- run --------------------------------------------------------------
    integer point;

    initial begin
        #(1000.0);
        $display("result held %.9e %.9e", outp, outn);
        pd = 1'b0;
        wait (dut.hold === 1'b0);
        #(SETTLE*PS);
        $display("result dark %.9e %.9e", outp, outn);
        step_response();

        response(MIDBAND);
        for (point = 0; point <= DECADES*PER_DECADE; point = point + 1)
            response(LOWEST*$pow(10.0, (1.0*point)/PER_DECADE));
        $display("result done 1");
        $finish;
    end

endmodule
