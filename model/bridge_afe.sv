// Real-number model of bridge_afe: chopped amplifier and trimmed Gm-C low-pass.
`timescale 1ns / 1ps

module bridge_afe #(
    parameter real DT_NS = 50.0
) (
    input  logic       clk,      // chopping clock: phase A while high
    input  logic       chop_en,  // 0 holds both choppers in phase A (the unchopped amplifier)
    input  logic [4:0] trim,     // corner code N
    input  real        vin,      // bridge signal v(inp) - v(inn), open circuit, V
    output real        vout      // v(outp) - v(outn), V
);
    // parameter file layout (model/extract.py): scalars at words 0 to 15, one word a code from
    // W_F0, W_Q and W_H0, and an end mark that a truncated file cannot hold
    localparam int W_A = 0, W_A3 = 1, W_VOS = 2, W_S = 3, W_VRES = 4, W_C3 = 5, W_C5 = 6, W_C7 = 7;
    localparam int W_C3_G4 = 8, W_C5_G4 = 9, W_C7_G4 = 10, W_C3_G2 = 11, W_C5_G2 = 12, W_C7_G2 = 13;
    localparam int W_TAU3_GATE = 14, W_TAU5_GATE = 15;
    localparam int W_F0 = 'h10, W_Q = 'h30, W_H0 = 'h50, W_END = 'h70, WORDS = 'h71;
    localparam logic [63:0] END_MARK = 64'h0123456789abcdef;
    localparam real TWO_PI = 6.283185307179586;

    logic [63:0] word [0:WORDS-1];
    real a;          // amplifier gain from the bridge, V/V
    real a3;         // amplifier cubic, V/V^3
    real vos;        // amplifier input offset, chopped into the ripple, V
    real s;          // settling loss of the chopped signal at each chopper edge
    real vres;       // residual input offset after the output chopper, V
    real c3, c5, c7;           // law of G1 and G3 (k = 3 cells): i = G x (1 + c3 x^2 + c5 x^4 + c7 x^6)
    real c3_g4, c5_g4, c7_g4;  // law of G4 (k = 1, node 1 to the output)
    real c3_g2, c5_g2, c7_g2;  // law of G2 (k = 1, the output's damping)
    real tau3_gate, tau5_gate; // gate charge of a k = 1 cell past its linear part, over G:
                               // q/G = x (tau3_gate x^2 + tau5_gate x^4), s V
    real f0 [0:31];  // natural frequency at code N, Hz
    real q  [0:31];  // quality factor at code N
    real h0 [0:31];  // DC gain at code N, V/V

    real y;          // filter output, V
    real z;          // node 1 (C1) over Q
    real q1, qy;     // gate charges past the linear part on node 1 and on the output, over G
    int  errors;     // unknown controls seen (each episode once)
    logic unknown;

    initial begin : load
        string file;
        if (!$value$plusargs("bridge_afe_params=%s", file)) file = "bridge_afe_params.mem";
        $readmemh(file, word);
        for (int k = 0; k < WORDS; k++)
            if ((k <= W_TAU5_GATE || k >= W_F0) && $isunknown(word[k]))
                $fatal(1, "bridge_afe: %s: word %0h missing or garbled", file, k);
        if (word[W_END] !== END_MARK) $fatal(1, "bridge_afe: %s: no end mark (truncated?)", file);
        a    = $bitstoreal(word[W_A]);
        a3   = $bitstoreal(word[W_A3]);
        vos  = $bitstoreal(word[W_VOS]);
        s    = $bitstoreal(word[W_S]);
        vres = $bitstoreal(word[W_VRES]);
        c3   = $bitstoreal(word[W_C3]);
        c5   = $bitstoreal(word[W_C5]);
        c7   = $bitstoreal(word[W_C7]);
        c3_g4 = $bitstoreal(word[W_C3_G4]);
        c5_g4 = $bitstoreal(word[W_C5_G4]);
        c7_g4 = $bitstoreal(word[W_C7_G4]);
        c3_g2 = $bitstoreal(word[W_C3_G2]);
        c5_g2 = $bitstoreal(word[W_C5_G2]);
        c7_g2 = $bitstoreal(word[W_C7_G2]);
        tau3_gate = $bitstoreal(word[W_TAU3_GATE]);
        tau5_gate = $bitstoreal(word[W_TAU5_GATE]);
        for (int n = 0; n < 32; n++) begin
            f0[n] = $bitstoreal(word[W_F0 + n]);
            q[n]  = $bitstoreal(word[W_Q + n]);
            h0[n] = $bitstoreal(word[W_H0 + n]);
        end
        y = 0.0;
        z = 0.0;
        q1 = 0.0;
        qy = 0.0;
        vout = 0.0;
        errors = 0;
        unknown = 1'b0;
    end

    // a cell's current over its G
    function automatic real law(input real x, input real k3, input real k5, input real k7);
        return x * (1.0 + x * x * (k3 + x * x * (k5 + x * x * k7)));
    endfunction

    // G1 and G3 are the same cell (k = 3): their common law cancels at DC, and what is left is
    // G1 seeing the chopped input and G3 the smooth output
    function automatic real gm1(input real x);
        return law(x, c3, c5, c7);
    endfunction

    function automatic real gm4(input real x);
        return law(x, c3_g4, c5_g4, c7_g4);
    endfunction

    function automatic real gm2(input real x);
        return law(x, c3_g2, c5_g2, c7_g2);
    endfunction

    // the gates' charge past its linear part, which f0 and Q already hold
    function automatic real qgate(input real x);
        return x * x * x * (tau3_gate + tau5_gate * x * x);
    endfunction

    always #(DT_NS) begin : step
        real m, u, va, vd, v1, w0, h, dq1, dqy;
        logic [4:0] n;
        // each checked alone: Icarus 13 takes $isunknown of a concatenation as always 1
        if ($isunknown(chop_en) || $isunknown(trim) || (chop_en === 1'b1 && $isunknown(clk))) begin
            if (!unknown) begin
                errors++;
                $error("bridge_afe: unknown control at %0.1f ns: chop_en %b clk %b trim %b; output nan",
                       $realtime, chop_en, clk, trim);
            end
            unknown = 1'b1;
            vout = $bitstoreal(64'h7ff8000000000000);
        end else begin
            unknown = 1'b0;
            n = trim;
            h = DT_NS * 1e-9;
            w0 = TWO_PI * f0[n];
            // input chopper: phase B (clk low while chopping) crosses the inputs
            m = (chop_en && !clk) ? -1.0 : 1.0;
            u = m * vin;
            // amplifier: the chopped signal loses s at each edge, the offset does not flip
            va = a * ((chop_en ? 1.0 - s : 1.0) * u + vos) + a3 * (u + vos) * (u + vos) * (u + vos);
            // output chopper: the signal back at baseband, the offset a square wave (ripple)
            vd = m * va + (chop_en ? a * vres : 0.0);
            // biquad  y'' + (w0/Q) y' + w0^2 y = w0^2 H0 x  as
            //   C1: z' = w0 (H0 gm1(vd) - gm1(y) - qgate(v1)'/3)
            //   C2: y' = w0 (gm4(v1) - gm2(y) - 4 qgate(y)') / Q
            // with G4's gates on node 1, and G3's (three k = 1 cells) and G2's on the output.
            // With G4 = G2, C2 y' = G4 (v1 - y) and w0/Q = G2/C2 make node 1's voltage v1 = Q z.
            // Semi-implicit Euler (z first); the charges step on the last step's voltages.
            v1 = q[n] * z;
            dq1 = qgate(v1) - q1;
            dqy = qgate(y) - qy;
            q1 = q1 + dq1;
            qy = qy + dqy;
            z = z + h * w0 * (h0[n] * gm1(vd) - gm1(y)) - w0 * dq1 / 3.0;
            v1 = q[n] * z;
            y = y + (h * w0 * (gm4(v1) - gm2(y)) - 4.0 * w0 * dqy) / q[n];
            vout = y;
        end
    end
endmodule
