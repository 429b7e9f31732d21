// ---------------------------------------------------------------------------
// pulse_train_tb.sv   long APD pulse train through the model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module pulse_train_tb;

    `include "pulse_bench.svh"

    // ---- bounds -----------------------------------------------------------
    // Baseline against the first pulse's (V), height/amplitude against ZT.
    // The limiter alone takes about 0.4 % off a 100 uA pulse at tt.
    localparam real BASELINE_BOUND = 0.1e-3;
    localparam real RATIO_BOUND    = 0.01;

    // ---- train ------------------------------------------------------------
    integer count          = 0;
    integer baseline_fails = 0;
    integer ratio_fails    = 0;
    integer failures       = 0;
    integer heights, found;
    real    amplitude, baseline, height, ratio, first_baseline;
    real    baseline_least, baseline_greatest, ratio_least, ratio_greatest;
    logic   missed;

    initial begin
        start_record(heights);

        next_amplitude(found, amplitude);
        while (found) begin
            pulse(count, amplitude, baseline, height);
            count++;
            ratio = height/(amplitude*`ZT);
            $fdisplay(heights, "%0d %.9e %.9e %.9e", count, amplitude, baseline, height);

            if (count == 1) begin
                first_baseline    = baseline;
                baseline_least    = baseline;
                baseline_greatest = baseline;
                ratio_least       = ratio;
                ratio_greatest    = ratio;
            end
            if (baseline < baseline_least)    baseline_least    = baseline;
            if (baseline > baseline_greatest) baseline_greatest = baseline;
            if (ratio < ratio_least)          ratio_least       = ratio;
            if (ratio > ratio_greatest)       ratio_greatest    = ratio;

            // written so that a NaN counts as a miss
            missed = 1'b0;
            if (!($abs(baseline - first_baseline) <= BASELINE_BOUND)) begin
                baseline_fails++;
                missed = 1'b1;
            end
            if (!($abs(ratio - 1.0) <= RATIO_BOUND)) begin
                ratio_fails++;
                missed = 1'b1;
            end
            if (missed)
                failures++;
            next_amplitude(found, amplitude);
        end
        $fclose(heights);
        if (count == 0)
            $fatal(1, "no amplitudes");

        $display("result bounds %.9e %.9e", BASELINE_BOUND, RATIO_BOUND);
        $display("result train %0d %.9e %.9e %.9e %.9e", count,
                 baseline_least, baseline_greatest, ratio_least, ratio_greatest);
        $display("result failures %0d %0d %0d", failures, baseline_fails, ratio_fails);
        $finish;
    end

endmodule
