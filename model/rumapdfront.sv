// ---------------------------------------------------------------------------
// rumapdfront.sv   real-number model of the APD front end
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module rumapdfront #(
    parameter real ZT        = 2525.0,
    parameter real OMEGA0    = 9.96e8,
    parameter real Q         = 0.65,
    parameter real OMEGA_P   = 5.0e9,
    parameter real RQ        = 20.0,
    parameter real CPD       = 1.0e-12,
    parameter real VSWING    = 0.466,
    parameter real TRIM_STEP = 0.97e-3,
    parameter real VOUT      = 0.5035,
    parameter real OFFSET    = 0.0,
    parameter real T_RDY     = 0.2e-6,
    parameter real STEP      = 20.0e-12
) (
    input  real        apd,
    input  logic       pd,
    input  logic       lg,
    input  logic [4:0] trim,
    input  real        vcm,
    output real        outp,
    output real        outn
);

    // ---- constants --------------------------------------------------------
    // The state is settled once every distance to its final value is below
    // SETTLED; the model then waits for the next input event.
    localparam real PS        = 1.0e12;
    localparam real SETTLED   = 1.0e-6;
    localparam real SHARPNESS = 6.0;

    // Trapezoidal rule on each section: A-stable, so the R_Q pole near 8 GHz
    // needs no step of its own, and the pair's frequency warps by
    // (OMEGA0*STEP)^2/12, below 0.01 % at 20 ps.
    localparam real H     = STEP/2.0;
    localparam real DAMP  = OMEGA0/Q;
    localparam real W2    = OMEGA0*OMEGA0;
    localparam real DET   = 1.0 + H*DAMP + H*H*W2;
    localparam real M11   = (1.0 + H*DAMP - H*H*W2)/DET;
    localparam real M12   = 2.0*H/DET;
    localparam real M21   = -2.0*H*W2/DET;
    localparam real M22   = (1.0 - H*DAMP - H*H*W2)/DET;
    localparam real N1    = H*H*W2/DET;
    localparam real N2    = H*W2/DET;
    localparam real B_Q   = H/(RQ*CPD);
    localparam real E_Q   = (1.0 - B_Q)/(1.0 + B_Q);
    localparam real F_Q   = B_Q/(1.0 + B_Q);

    // An OMEGA_P of 0 leaves the loop's far pole out.
    localparam bit  FAR   = OMEGA_P > 0.0;
    localparam real B_P   = H*OMEGA_P;
    localparam real E_P   = (1.0 - B_P)/(1.0 + B_P);
    localparam real F_P   = B_P/(1.0 + B_P);

    // ---- control logic ----------------------------------------------------
    logic       rdy = 1'b0;
    logic       hold, hold_b, bias_en;
    logic       range_low, range_low_b;
    logic [3:0] src_en_b, snk_en;

    ctrl logic_core (.*);

    // ---- bias ready -------------------------------------------------------
    // Each rise of bias_en books its own expiry, and only the latest one
    // counts. Every process here looks at its inputs before it first waits,
    // because their values at time 0 may already be set when it starts.
    integer wakeups = 0;
    integer expired = 0;

    always begin : ready
        if (bias_en === 1'b1) begin
            wakeups = wakeups + 1;
            expired <= #(T_RDY*PS) wakeups;
        end else begin
            rdy = (bias_en === 1'b0) ? 1'b0 : 1'bx;
        end
        @(bias_en);
    end

    always @(expired)
        if (expired == wakeups && bias_en === 1'b1)
            rdy = 1'b1;

    // ---- trim code from the enables ---------------------------------------
    // The outputs follow the main range only, but an unknown range still
    // makes them unknown, as it would on the chip.
    integer code  = 0;
    logic   known = 1'b0;

    always begin : decode
        integer i;
        known = (^{hold, bias_en, range_low, src_en_b, snk_en} !== 1'bx);
        code  = 0;
        for (i = 0; i < 4; i = i + 1) begin
            if (src_en_b[i] === 1'b0 && snk_en[i] === 1'b1)
                $error("trim bit %0d sources and sinks at once", i);
            if (src_en_b[i] === 1'b0)
                code = code + (1 << i);
            if (snk_en[i] === 1'b1)
                code = code - (1 << i);
        end
        // The enables of one trim change settle in separate delta cycles,
        // so the decode waits for the end of the time step.
        @(hold or bias_en or range_low or src_en_b or snk_en) #0;
    end

    // ---- swing limit ------------------------------------------------------
    // A hard knee fits the transistors' DC transfer far better than tanh.
    function real limited(input real v);
        limited = v/$pow(1.0 + $pow(((v < 0.0) ? -v : v)/VSWING, SHARPNESS), 1.0/SHARPNESS);
    endfunction

    function real unlimited(input real y);
        real ratio;
        ratio = ((y < 0.0) ? -y : y)/VSWING;
        if (ratio > 0.999)
            ratio = 0.999;
        unlimited = ((y < 0.0) ? -1.0 : 1.0)*ratio*VSWING
                    /$pow(1.0 - $pow(ratio, SHARPNESS), 1.0/SHARPNESS);
    endfunction

    // ---- state ------------------------------------------------------------
    // isum: APD current past R_Q; ifar: the same past the far pole;
    // v, dv: main output and its slope; w, dw: replica output below VOUT
    // and its slope
    real isum = 0.0, ifar = 0.0, v = 0.0, dv = 0.0, w = 0.0, dw = 0.0;
    real apd_last = 0.0, target_last = 0.0;
    logic held    = 1'b1;
    logic settled = 1'b0;

    always begin
        if (hold !== 1'b0)
            held = 1'b1;
        @(hold);
    end

    // One step of every section, then the settling check
    task advance;
        real apd_now, target_now, isum_next, ifar_next, drive, v_next, w_next, slack;
        apd_now    = apd;
        target_now = OFFSET + code*TRIM_STEP;

        // R_Q with C_PD
        isum_next = E_Q*isum + F_Q*(apd_last + apd_now);

        // far pole of the loop
        ifar_next = FAR ? E_P*ifar + F_P*(isum + isum_next) : isum_next;

        // closed-loop pair, main driven by ifar, replica by the trim target
        drive  = -ZT*(ifar + ifar_next);
        v_next = M11*v + M12*dv + N1*drive;
        dv     = M21*v + M22*dv + N2*drive;
        v      = v_next;
        isum   = isum_next;
        ifar   = ifar_next;
        if (w != target_now || dw != 0.0 || target_last != target_now) begin
            w_next = M11*w + M12*dw + N1*(target_last + target_now);
            dw     = M21*w + M22*dw + N2*(target_last + target_now);
            w      = w_next;
        end

        slack   = SETTLED*SETTLED;
        settled = apd_now == apd_last && target_now == target_last
                  && ZT*ZT*(isum - apd_now)*(isum - apd_now) < slack
                  && ZT*ZT*(ifar - apd_now)*(ifar - apd_now) < slack
                  && (v + ZT*apd_now)*(v + ZT*apd_now) < slack
                  && dv*dv < slack*W2
                  && (w - target_now)*(w - target_now) < slack
                  && dw*dw < slack*W2;
        if (settled) begin
            isum = apd_now;
            ifar = apd_now;
            v    = -ZT*apd_now;
            w    = target_now;
            dv   = 0.0;
            dw   = 0.0;
        end
        apd_last    = apd_now;
        target_last = target_now;
    endtask

    // ---- integration ------------------------------------------------------
    // While held, the state sits at the held level. Once released it moves
    // in steps of STEP until settled, and then waits for the next change of
    // an input, which restarts the steps from the settled state.
    task start_held;
        v           = unlimited(vcm - VOUT);
        w           = VOUT - vcm;
        dv          = 0.0;
        dw          = 0.0;
        isum        = apd;
        ifar        = apd;
        apd_last    = apd;
        target_last = OFFSET + code*TRIM_STEP;
        held        = 1'b0;
        settled     = 1'b0;
    endtask

    always begin : integrate
        if (hold !== 1'b0) begin
            start_held();
            @(hold or vcm or apd);
        end else if (held) begin
            start_held();
        end else if (settled) begin
            @(apd or hold or code);
            settled = 1'b0;
        end else begin
            #(STEP*PS);
            if (hold === 1'b0 && !held)
                advance();
        end
    end

    // ---- outputs ----------------------------------------------------------
    function real not_a_number;
        not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    always begin : outputs
        if (!known) begin
            outp = not_a_number();
            outn = not_a_number();
        end else if (hold) begin
            outp = vcm;
            outn = vcm;
        end else begin
            outp = VOUT + limited(v);
            outn = VOUT - w;
        end
        @(hold or known or vcm or v or w);
    end

endmodule
