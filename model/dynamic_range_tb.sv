// ---------------------------------------------------------------------------
// dynamic_range_tb.sv   model pulse height from 0.1 uA to 5 mA
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module dynamic_range_tb;

    `include "pulse_bench.svh"

    // ---- sweep ------------------------------------------------------------
    // Amplitudes rise through the file. A height must rise with them and
    // stay within the swing limit.
    integer count    = 0;
    integer failures = 0;
    integer heights, found;
    real    amplitude, baseline, height, last_height;

    initial begin
        start_record(heights);

        last_height = 0.0;
        next_amplitude(found, amplitude);
        while (found) begin
            pulse(count, amplitude, baseline, height);
            count++;
            $fdisplay(heights, "%0d %.9e %.9e %.9e", count, amplitude, baseline, height);
            if (!(height > last_height && height <= `VSWING))
                failures++;
            last_height = height;
            next_amplitude(found, amplitude);
        end
        $fclose(heights);
        if (count == 0)
            $fatal(1, "no amplitudes");

        $display("result sweep %0d %.9e", count, last_height);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
