// ---------------------------------------------------------------------------
// pulse_bench.svh   model instance, APD pulse and flat-top height
// ---------------------------------------------------------------------------
// Included in the body of a testbench module. The model's parameters come
// as defines from the command file that the record bench writes for its
// corner.

    // ---- pulse shape, as benches/channel.sp draws it ----------------------
    localparam real PS          = 1.0e12;
    localparam real RELEASE     = 100.0e-9;
    localparam real FIRST       = 1.5e-6;
    localparam real PERIOD      = 1.0e-6;
    localparam real EDGE        = 1.0e-9;
    localparam real FLAT        = 19.0e-9;
    localparam real BASE_WINDOW = 20.0e-9;
    localparam real TOP_FROM    = 12.0e-9;
    localparam real TOP_TO      = 19.0e-9;
    localparam real SAMPLE      = 100.0e-12;

    // ---- model ------------------------------------------------------------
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

    // ---- measurement ------------------------------------------------------
    // Mean of vdiff over duration, sampled in the middle of each SAMPLE
    task automatic average(input real duration, output real mean);
        integer count, k;
        real    sum;
        count = $rtoi(duration/SAMPLE + 0.5);
        sum   = 0.0;
        for (k = 0; k < count; k++) begin
            #(SAMPLE*PS/2.0);
            sum += outp - outn;
            #(SAMPLE*PS/2.0);
        end
        mean = sum/count;
    endtask

    // Pulse number index (from 0), called at its time. The edges move apd
    // once a model step, so the model sees the ramp that ngspice sees.
    task automatic pulse(input integer index, input real amplitude,
                         output real baseline, output real height);
        real    start, top;
        integer steps, j;
        start = (FIRST + index*PERIOD)*PS;
        if ($realtime > start - BASE_WINDOW*PS)
            $fatal(1, "pulse %0d is called late, at %.1f ps", index, $realtime);
        #(start - BASE_WINDOW*PS - $realtime);
        average(BASE_WINDOW, baseline);

        steps = $rtoi(EDGE/`STEP + 0.5);
        for (j = 1; j <= steps; j++) begin
            #(`STEP*PS);
            apd = amplitude*j/steps;
        end
        #(start + TOP_FROM*PS - $realtime);
        average(TOP_TO - TOP_FROM, top);
        #(start + (EDGE + FLAT)*PS - $realtime);
        for (j = steps - 1; j >= 0; j--) begin
            #(`STEP*PS);
            apd = amplitude*j/steps;
        end
        height = baseline - top;
    endtask

    // ---- amplitudes -------------------------------------------------------
    // One amplitude (A) a line in the file named by +amplitudes=
    integer amplitude_file;

    function automatic integer open_amplitudes();
        string path;
        if (!$value$plusargs("amplitudes=%s", path))
            $fatal(1, "no +amplitudes= file");
        open_amplitudes = $fopen(path, "r");
        if (open_amplitudes == 0)
            $fatal(1, "cannot open %s", path);
    endfunction

    // Opens the amplitudes and the heights file, then releases pd
    task automatic start_record(output integer heights);
        amplitude_file = open_amplitudes();
        heights = $fopen("pulses.dat", "w");
        if (heights == 0)
            $fatal(1, "cannot write pulses.dat");

        #(RELEASE*PS);
        pd = 1'b0;
    endtask

    // found is 1 with the next amplitude, 0 at the end of the file; a line
    // that is not a number is fatal
    task automatic next_amplitude(output integer found, output real amplitude);
        integer status;
        status = $fscanf(amplitude_file, "%e", amplitude);
        if (status == 1)
            found = 1;
        else if ($feof(amplitude_file))
            found = 0;
        else
            $fatal(1, "an amplitude is not a number");
    endtask
