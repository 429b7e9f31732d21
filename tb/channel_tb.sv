// ---------------------------------------------------------------------------
// channel_tb.sv   self-checking bench of ctrl and the channel model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module channel_tb;

    // ---- ctrl alone -------------------------------------------------------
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

    ctrl logic_alone (.*);

    // ---- channel model ----------------------------------------------------
    real        apd;
    real        vcm;
    real        outp;
    real        outn;
    logic       channel_pd;
    logic       channel_lg;
    logic [4:0] channel_trim;

    rumapdfront channel (
        .apd  (apd),
        .pd   (channel_pd),
        .lg   (channel_lg),
        .trim (channel_trim),
        .vcm  (vcm),
        .outp (outp),
        .outn (outn)
    );

    integer failures = 0;
    integer checks   = 0;

    real trim_step;
    real offset;
    real vout;
    real t_rdy;
    real zt;
    real vdiff_tolerance;

    localparam real PS         = 1.0e12;
    localparam real VCM        = 0.6;
    localparam real SETTLE     = 300.0e-9;   // the pair settles within tens of ns
    localparam real HELD_LIMIT = 1.0e-6;
    localparam real LIGHT      = 2.0e-6;

    localparam int FAILURES_SHOWN = 20;

    // the ends of the range, one LSB each way and both zeros
    logic [4:0] wake_codes [6] = '{5'b01111, 5'b11111, 5'b00001, 5'b10001, 5'b00000, 5'b10000};

    // ---- expectations -----------------------------------------------------
    // Sign and magnitude: trim[4] low raises vdiff.
    function automatic integer signed_code(input logic [4:0] value);
        integer magnitude;
        magnitude = value[3:0];
        return value[4] ? -magnitude : magnitude;
    endfunction

    function automatic logic close(input real value, input real expected, input real tolerance);
        return value == value && (value - expected <= tolerance) && (expected - value <= tolerance);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= FAILURES_SHOWN)
            $display("# FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
    endtask

    // ---- ctrl checks ------------------------------------------------------
    task automatic check_ctrl;
        logic       awake;
        logic       low_expected;
        integer     code;
        logic [3:0] src_expected;
        logic [3:0] snk_expected;

        awake        = (pd === 1'b0) && (rdy === 1'b1);
        low_expected = awake && (lg === 1'b1);
        code         = signed_code(trim);
        src_expected = 4'b1111;
        snk_expected = 4'b0000;
        if (awake && code > 0)
            src_expected = ~code[3:0];
        if (awake && code < 0)
            snk_expected = (-code) & 4'hf;

        checks++;
        if (hold !== !awake || hold_b !== awake || bias_en !== !pd
                || src_en_b !== src_expected || snk_en !== snk_expected)
            fail($sformatf({"ctrl pd %b rdy %b trim %b: hold %b hold_b %b bias_en %b",
                            " src_en_b %b snk_en %b, expected %b %b %b %b %b"},
                           pd, rdy, trim, hold, hold_b, bias_en, src_en_b, snk_en,
                           !awake, awake, !pd, src_expected, snk_expected));
        checks++;
        if (range_low !== low_expected || range_low_b !== !low_expected)
            fail($sformatf({"ctrl pd %b rdy %b lg %b: range_low %b range_low_b %b,",
                            " expected %b %b"},
                           pd, rdy, lg, range_low, range_low_b,
                           low_expected, !low_expected));
    endtask

    task automatic sweep_ctrl;
        for (int p = 0; p < 2; p++) begin
            for (int r = 0; r < 2; r++) begin
                for (int l = 0; l < 2; l++) begin
                    for (int code = 0; code < 32; code++) begin
                        pd   = p[0];
                        rdy  = r[0];
                        lg   = l[0];
                        trim = code[4:0];
                        #1000;
                        check_ctrl();
                    end
                end
            end
        end

        // codes and ranges in a scrambled order while awake
        pd  = 1'b0;
        rdy = 1'b1;
        for (int step = 0; step < 64; step++) begin
            trim = 5'((step * 13 + 7) % 32);
            lg   = step[0] ^ step[2];
            #1000;
            check_ctrl();
        end

        // pd, rdy and lg toggled under a code, in both ranges
        for (int position = 0; position < 5; position++) begin
            for (int l = 0; l < 2; l++) begin
                trim = 5'b10101 ^ (5'b1 << position);
                lg   = l[0];
                rdy  = 1'b0;
                #1000 check_ctrl();
                lg   = !lg;
                #1000 check_ctrl();
                rdy  = 1'b1;
                #1000 check_ctrl();
                lg   = !lg;
                #1000 check_ctrl();
                pd   = 1'b1;
                #1000 check_ctrl();
                lg   = !lg;
                #1000 check_ctrl();
                pd   = 1'b0;
                #1000 check_ctrl();
            end
        end
    endtask

    // ---- channel checks ---------------------------------------------------
    task automatic check_held(input string where);
        checks++;
        if (!close(outp, vcm, HELD_LIMIT) || !close(outn, vcm, HELD_LIMIT))
            fail($sformatf("%s: outp %g outn %g, expected both at vcm %g", where, outp, outn, vcm));
    endtask

    // The model's analog part has the main range only, so only its own ctrl
    // is checked for the range.
    task automatic check_range(input string where, input logic expected);
        checks++;
        if (channel.range_low !== expected || channel.range_low_b !== !expected)
            fail($sformatf("%s: model range_low %b range_low_b %b, expected %b %b", where,
                           channel.range_low, channel.range_low_b, expected, !expected));
    endtask

    task automatic check_code(input string where, input real light);
        integer code;
        real    vdiff;
        real    expected;

        code     = signed_code(channel_trim);
        vdiff    = outp - outn;
        expected = offset + code * trim_step - zt * light;
        checks++;
        if (!close(vdiff, expected, vdiff_tolerance + 0.1 * zt * light))
            fail($sformatf("%s, code %0d: vdiff %g V, expected %g V", where, code, vdiff, expected));
        checks++;
        if (code != 0 && light == 0.0 && !((vdiff - offset) * code > 0.0))
            fail($sformatf("%s, code %0d: vdiff %g V has the wrong sign", where, code, vdiff));
        checks++;
        if (light > 0.0 && !(vdiff - offset - code * trim_step < 0.0))
            fail($sformatf("%s, code %0d: light moved vdiff %g V the wrong way", where, code,
                           vdiff - offset - code * trim_step));
        checks++;
        if (light == 0.0 && !close(outp, vout, vdiff_tolerance))
            fail($sformatf("%s: outp %g V without light, expected %g V", where, outp, vout));
    endtask

    task automatic wake(input logic [4:0] code);
        real release_time;

        channel_pd   = 1'b1;
        channel_trim = code;
        #(100.0e-9 * PS);
        check_held($sformatf("power-down, code %b", code));

        channel_pd   = 1'b0;
        release_time = $realtime;
        #(0.9 * t_rdy * PS);
        check_held($sformatf("wake before rdy, code %b", code));
        #(0.1 * t_rdy * PS + SETTLE * PS);
        check_code($sformatf("wake after %0.3f us", ($realtime - release_time) / 1.0e6), 0.0);
    endtask

    // pd rises again before rdy and falls once more. The expiry booked by the
    // first release falls before the second one's, and must not wake the
    // channel.
    task automatic wake_interrupted(input logic [4:0] code);
        real first_release;
        real second_release;

        channel_pd   = 1'b1;
        channel_trim = code;
        #(100.0e-9 * PS);

        channel_pd    = 1'b0;
        first_release = $realtime;
        #(0.4 * t_rdy * PS);
        check_held("first release, before rdy");
        channel_pd = 1'b1;
        #(0.2 * t_rdy * PS);
        check_held("pd raised again before rdy");

        channel_pd     = 1'b0;
        second_release = $realtime;
        #(first_release + 1.05 * t_rdy * PS - $realtime);
        check_held($sformatf("%0.3f us after the first release, %0.3f us after the second",
                             ($realtime - first_release) / 1.0e6,
                             ($realtime - second_release) / 1.0e6));
        #(second_release + 0.9 * t_rdy * PS - $realtime);
        check_held("second release, before rdy");
        #(0.1 * t_rdy * PS + SETTLE * PS);
        check_code($sformatf("wake after %0.3f us from the second release",
                             ($realtime - second_release) / 1.0e6), 0.0);
    endtask

    task automatic run_channel;
        trim_step       = channel.TRIM_STEP;
        offset          = channel.OFFSET;
        vout            = channel.VOUT;
        t_rdy           = channel.T_RDY;
        zt              = channel.ZT;
        vdiff_tolerance = 0.02 * trim_step;

        apd          = 0.0;
        vcm          = VCM;
        channel_pd   = 1'b1;
        channel_lg   = 1'b0;
        channel_trim = 5'b00000;
        #(100.0e-9 * PS);
        check_held("power-down at start");
        check_range("power-down at start", 1'b0);

        // wake-up
        foreach (wake_codes[index])
            wake(wake_codes[index]);

        // every code while running, in a scrambled order
        for (int step = 0; step < 32; step++) begin
            channel_trim = 5'((step * 11 + 3) % 32);
            #(50.0e-9 * PS);
            check_code("code changed while running", 0.0);
        end

        // light drives vdiff negative
        channel_trim = 5'b00101;
        apd          = LIGHT;
        #(100.0e-9 * PS);
        check_code("light", LIGHT);
        apd          = 0.0;
        #(100.0e-9 * PS);
        check_code("light removed", 0.0);

        // lg reaches the model's ctrl while running
        channel_lg = 1'b1;
        #(10.0e-9 * PS);
        check_range("lg raised while running", 1'b1);

        // pd acts at once while running, and drops the low range
        channel_pd = 1'b1;
        #(10.0e-9 * PS);
        check_held("power-down while running");
        check_range("power-down with lg high", 1'b0);
        channel_lg = 1'b0;
        wake(5'b11001);
        check_range("awake with lg low", 1'b0);

        // pd toggled during the rdy delay
        wake_interrupted(5'b00110);
        wake_interrupted(5'b10011);
    endtask

    initial begin
        sweep_ctrl();
        run_channel();
        $display("# %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
