// Self-checking testbench of afe_ctrl around the real-number model.
`timescale 1ns / 1ps
module afe_ctrl_tb;
    localparam longint T = 64'd5_000_000;         // clk period in ps (200 kHz)
    localparam longint HALF = T / 2;              // rising edges at HALF + k*T
    localparam logic [5:0] RESET_WORD = {5'd16, 1'b1};

    // Latency bound, from the rules: the two-flop synchroniser's first flop takes cfg_load at the
    // first rising edge at or after its rise (at that edge only if it rose in the same time step),
    // the second flop one period later, and the word is taken one period after that. So the new
    // word appears at a rising edge no earlier than 2*T and no later than 3*T after cfg_load rose:
    // 2*T < latency < 3*T off an edge (the third edge), 2*T or 3*T when cfg_load rises in the same
    // time step as an edge. The word is stable until cfg_load falls, which is 3*T or later.
    localparam longint LAT_MIN = 2 * T;
    localparam longint LAT_MAX = 3 * T;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cfg_load;
    logic [4:0] cfg_trim;
    logic       cfg_chop;
    logic [4:0] trim;
    logic       chop_en;
    logic       done = 1'b0;

    afe_ctrl dut (.*);

    always #2500 clk = ~clk;

    // the model, with the values of tb/model_params.py (round values, not a corner)
    localparam real M_A = 24.8, M_S = 0.008, M_H0 = 1.0;
    localparam real M_F0_0 = 5800.0, M_F0_STEP = 340.0;   // f0(N) = 5.8 kHz + N x 340 Hz
    localparam real VIN = 4e-3;                   // the bridge signal, V
    localparam longint DT = 64'd50_000;           // the model's step in ps; it steps at k*DT
    localparam real GAIN_TOL = 0.005;             // vout/vin against A H0 or A (1 - s) H0
    localparam real T50_TOL = 0.01;               // t50 ratios against f0 ratios; codes 30 and 31 are 2.1% apart
    localparam int DIRECTED_PERIODS = 2000;       // the directed phases take about 1500 periods

    real vin = VIN;
    real vout;

    bridge_afe u_model (.clk(clk), .chop_en(chop_en), .trim(trim), .vin(vin), .vout(vout));

    integer seed;
    int     n_loads;
    int     failures = 0;
    int     n_checks = 0;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic longint rnd(longint n);   // 0 .. n-1
        longint r;
        r = $random(seed);
        if (r < 0) r = -r;
        return r % n;
    endfunction

    function automatic longint next_edge(longint t);   // first rising clk edge at or after t
        if (t <= HALF) return HALF;
        return HALF + ((t - HALF + T - 1) / T) * T;
    endfunction

    longint t_judged = -1;                        // the time step being judged, else now

    task automatic fail(string msg);
        failures++;
        $display("FAIL at %0d ps: %s", t_judged >= 0 ? t_judged : now_ps(), msg);
    endtask

    // ------------------------------------------------------------------ stimulus
    localparam int K_FALL = 0, K_WORD = 1, K_RST_LO = 2, K_RST_HI = 3, K_RISE = 4;  // order in a time step
    localparam int EV_MAX = 32;
    longint     ev_t[EV_MAX];
    int         ev_k[EV_MAX];
    logic [5:0] ev_v[EV_MAX];
    int         n_ev = 0;

    task automatic add_ev(longint t, int k, logic [5:0] v);   // kept sorted by time, then kind
        int i;
        if (n_ev == EV_MAX) $fatal(1, "event list full");
        i = n_ev;
        while (i > 0 && (ev_t[i-1] > t || (ev_t[i-1] == t && ev_k[i-1] > k))) begin
            ev_t[i] = ev_t[i-1]; ev_k[i] = ev_k[i-1]; ev_v[i] = ev_v[i-1];
            i--;
        end
        ev_t[i] = t; ev_k[i] = k; ev_v[i] = v;
        n_ev++;
    endtask

    task automatic wait_until(longint t);
        if (t < now_ps()) $fatal(1, "stimulus time %0d ps is in the past", t);
        if (t > now_ps()) #((t - now_ps()) / 1000.0);
        if (now_ps() != t) $fatal(1, "wanted %0d ps, at %0d ps", t, now_ps());
    endtask

    task automatic run_events();
        for (int i = 0; i < n_ev; i++) begin
            wait_until(ev_t[i]);
            case (ev_k[i])
                K_FALL:   cfg_load = 1'b0;
                K_WORD:   {cfg_trim, cfg_chop} = ev_v[i];
                K_RST_LO: rst_n = 1'b0;
                K_RST_HI: rst_n = 1'b1;
                K_RISE:   cfg_load = 1'b1;
            endcase
        end
        n_ev = 0;
    endtask

    function automatic longint phase_off();   // where a rise falls against the nearest edge
        case (rnd(8))
            0:       return 0;                                // in the edge's time step
            1:       return 1 + rnd(5);                       // 1 to 5 ps after it
            2:       return -(1 + rnd(5));                    // 1 to 5 ps before it
            3:       return (rnd(2) ? 1 : -1) * (6 + rnd(2000));
            default: return rnd(T) - HALF;                    // anywhere in the period
        endcase
    endfunction

    function automatic longint near_edge(longint t);   // an edge at or after t, give or take 5 ps
        return next_edge(t) + rnd(11) - 5;
    endfunction

    function automatic logic [5:0] pick_word(logic [5:0] last);
        logic [4:0] n;
        logic       c;
        case (rnd(8))
            0:       n = 5'd0;
            1:       n = 5'd31;
            2:       n = 5'd16;
            3:       n = last[5:1];
            default: n = 5'(rnd(32));
        endcase
        c = (rnd(4) == 0) ? last[0] : 1'(rnd(2));
        return {n, c};
    endfunction

    initial begin
        longint f, t_min, tr, tf, tw, tg, ta, trel, t;
        logic [5:0] w, last_w;
        bit release_due;
        int n_garbage;

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("loads=%d", n_loads)) n_loads = 4000;
        $display("afe_ctrl_tb: seed %0d, %0d loads", seed, n_loads);

        rst_n = 1'b0;                             // asserted at time 0
        cfg_load = 1'b0;
        {cfg_trim, cfg_chop} = 6'(rnd(64));
        f = HALF + 3 * T + rnd(T);                // initial release, at any phase
        add_ev(f, K_RST_HI, 0);
        run_events();
        last_w = RESET_WORD;
        release_due = 0;

        for (int i = 0; i < n_loads; i++) begin
            w = pick_word(last_w);
            t_min = f + 3 * T;
            if (rnd(32) == 0) t_min += rnd(50 * T);   // now and then a long wait with no load
            if (rnd(4) == 0) tr = t_min;          // exactly three periods low
            else begin
                tr = next_edge(t_min + rnd(2 * T)) + phase_off();
                while (tr < t_min) tr += T;
            end
            // words presented with cfg_load low: one right after the fall or later, a few more,
            // some within 5 ps of an edge; the loaded word itself in the rise's time step or before
            tg = rnd(2) ? f + 1 : f + 1 + rnd(T);
            tw = rnd(2) ? tr : tr - rnd(T);
            if (tw <= tg) tw = tr;
            add_ev(tg, K_WORD, 6'(rnd(64)));
            n_garbage = int'(rnd(tr - f > 10 * T ? 16 : 4));
            for (int k = 0; k < n_garbage && tw - tg > 1; k++) begin
                t = rnd(2) ? near_edge(tg + 1 + rnd(tw - tg - 1)) : tg + 1 + rnd(tw - tg - 1);
                if (t > tg && t < tw) add_ev(t, K_WORD, 6'(rnd(64)));
            end
            add_ev(tw, K_WORD, w);
            add_ev(tr, K_RISE, 0);
            // high: exactly three periods, more, or up to an edge give or take 5 ps
            case (rnd(4))
                0:       tf = tr + 3 * T;
                1: begin
                    tf = near_edge(tr + 3 * T);
                    if (tf < tr + 3 * T) tf += T;
                end
                default: tf = tr + 3 * T + 1 + rnd(3 * T);
            endcase
            add_ev(tf, K_FALL, 0);
            // resets: released in the low time that follows a reset in the high time; or both
            // in the low time; or asserted in the high time, often within 5 ps of an edge
            if (release_due) begin
                trel = rnd(2) ? near_edge(f + 1 + rnd(tr - f - 1)) : f + 1 + rnd(tr - f - 1);
                if (trel <= f || trel >= tr) trel = f + 1 + rnd(tr - f - 1);
                add_ev(trel, K_RST_HI, 0);
                release_due = 0;
            end else if (rnd(24) == 0) begin
                ta = f + 1 + rnd(tr - f - 2);
                trel = ta + 1 + rnd(tr - ta - 1);
                add_ev(ta, K_RST_LO, 0);
                add_ev(trel, K_RST_HI, 0);
            end
            if (rnd(12) == 0) begin
                ta = rnd(2) ? near_edge(tr + 1 + T * rnd(3)) : tr + 1 + rnd(tf - tr);
                if (ta <= tr || ta > tf) ta = tr + 1 + rnd(tf - tr);
                add_ev(ta, K_RST_LO, 0);
                release_due = 1;
            end
            run_events();
            f = tf;
            last_w = w;
        end
        trel = f + 1 + rnd(T);
        if (release_due) add_ev(trel, K_RST_HI, 0);
        add_ev(trel + 1, K_WORD, 6'(rnd(64)));
        run_events();
        model_phases(f);
        wait_until(next_edge(f + 4 * T) + 1234);  // off every clk edge
        done = 1'b1;
    end

    // ------------------------------------------------------------------ directed phases, the model
    localparam int N_STEP_CODES = 7;
    localparam logic [5*N_STEP_CODES-1:0] STEP_CODES = {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0, 5'd31};  // [0] first
    localparam longint T_SETTLE = 64'd500_000_000;  // 500 us: 13 time constants 2Q/w0 at N = 0
    localparam longint T_REC = 64'd500_000_000;
    int  n_dir_loads = 0;
    bit  dir_active = 0, dir_done = 0;

    function automatic real f0_of(logic [4:0] n);
        return M_F0_0 + M_F0_STEP * real'(n);
    endfunction

    function automatic real rabs(real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic dir_load(inout longint f, input logic [4:0] n, input logic c);
        // by the loading rule and off every edge: the word T/5 before the rise, 3.5 periods high
        longint tr;
        tr = next_edge(f + 3 * T > now_ps() ? f + 3 * T : now_ps() + 1) + T / 3;
        add_ev(tr - T / 5, K_WORD, {n, c});
        add_ev(tr, K_RISE, 0);
        add_ev(tr + 3 * T + T / 2, K_FALL, 0);
        run_events();
        f = tr + 3 * T + T / 2;                   // taken by tr + 3T
        n_dir_loads++;
        if ({trim, chop_en} !== {n, c}) fail($sformatf("directed load of %s not taken", w2s({n, c})));
    endtask

    task automatic set_vin(real v, output longint t);   // half-way between two model steps
        t = (now_ps() / DT + 1) * DT + DT / 2;
        wait_until(t);
        vin = v;
    endtask

    task automatic wait_model(longint d, output real v);   // d on, between steps; v: mean of 20 steps
        longint t;
        t = now_ps() + d;
        t = (t / DT) * DT + DT / 2;
        wait_until(t - 20 * DT);
        v = 0.0;
        for (int k = 0; k < 20; k++) begin
            v += vout / 20.0;
            wait_until(now_ps() + DT);
        end
    endtask

    real v[$];                                    // a step's record
    real t50 [N_STEP_CODES];                      // both here: in an automatic task Icarus 13 crashes or garbles them

    // step of vin from 0 to VIN at code n, chop_en 1: time to 50% of the final value, and the gain
    task automatic step_phase(inout longint f, input logic [4:0] n, output real t_half, output real gain);
        longint ts, tx;
        real fin, v0, half;
        int k;
        v.delete();
        set_vin(0.0, tx);
        dir_load(f, n, 1'b1);
        wait_model(T_SETTLE, v0);
        set_vin(VIN, ts);
        // sample k, taken half a step after the model's k-th step since the change, is stamped with
        // that step's time, ts + k*DT - DT/2. The semi-implicit step leads the continuous response
        // by about 1.3 steps: t50 reads some 66 ns short, the ratios to code 31 some 0.3% high.
        for (longint j = 1; j <= T_REC / DT; j++) begin
            wait_until(ts + j * DT);
            v.push_back(vout);
        end
        fin = 0.0;
        for (int j = v.size() - 20; j < v.size(); j++) fin += v[j] / 20.0;
        gain = fin / VIN;
        t_half = -1.0;
        if (rabs(v0) > 1e-3 * rabs(fin) || rabs(v[v.size() - 1] - v[v.size() - 201]) > 1e-4 * rabs(fin))
            fail($sformatf("model at N = %0d not settled: %g V before the step, %g V at its end",
                           n, v0, v[v.size() - 1]));
        else begin
            half = fin / 2.0;
            k = 0;
            while (k < v.size() && v[k] < half) k++;
            if (fin <= 0.0 || k == 0 || k == v.size())
                fail($sformatf("model at N = %0d: no 50%% crossing of a final %g V", n, fin));
            else                                  // linear between the steps either side of 50%
                t_half = (real'(k * DT) - real'(DT) / 2.0 + (half - v[k-1]) / (v[k] - v[k-1]) * real'(DT)) / 1e6;
        end
        $display("afe_ctrl_tb: model, N = %0d chop_en 1: t50 %.4f us, vout/vin %.5f (A(1-s)H0 %.5f)",
                 n, t_half, gain, M_A * (1.0 - M_S) * M_H0);
    endtask

    task automatic model_phases(inout longint f);
        real t, gain, r, e;
        longint tx;
        dir_active = 1;
        for (int i = 0; i < N_STEP_CODES; i++) begin
            step_phase(f, STEP_CODES[5*i +: 5], t, gain);
            t50[i] = t;
            if (rabs(gain / (M_A * (1.0 - M_S) * M_H0) - 1.0) > GAIN_TOL)
                fail($sformatf("model at N = %0d chop_en 1: vout/vin %.5f, A(1-s)H0 %.5f",
                               STEP_CODES[5*i +: 5], gain, M_A * (1.0 - M_S) * M_H0));
        end
        // t50 scales as 1/f0 at the table's one Q: the ratios to code 31 are the f0 ratios
        for (int i = 1; i < N_STEP_CODES; i++) begin
            e = f0_of(STEP_CODES[4:0]) / f0_of(STEP_CODES[5*i +: 5]);
            r = (t50[i] > 0.0 && t50[0] > 0.0) ? t50[i] / t50[0] : -1.0;
            $display("afe_ctrl_tb: model, t50(%0d)/t50(31) %.4f, f0(31)/f0(%0d) %.4f",
                     STEP_CODES[5*i +: 5], r, STEP_CODES[5*i +: 5], e);
            if (rabs(r / e - 1.0) > T50_TOL)
                fail($sformatf("model: t50(%0d)/t50(31) %.4f, expected f0(31)/f0(%0d) = %.4f within %.1f%%",
                               STEP_CODES[5*i +: 5], r, STEP_CODES[5*i +: 5], e, 100.0 * T50_TOL));
        end
        // chop_en 0 at VIN: the unchopped gain A H0
        set_vin(VIN, tx);
        dir_load(f, 5'd31, 1'b0);
        wait_model(T_SETTLE / 2, gain);
        gain /= VIN;
        $display("afe_ctrl_tb: model, N = 31 chop_en 0: vout/vin %.5f (A H0 %.5f)", gain, M_A * M_H0);
        if (rabs(gain / (M_A * M_H0) - 1.0) > GAIN_TOL)
            fail($sformatf("model at chop_en 0: vout/vin %.5f, A H0 %.5f", gain, M_A * M_H0));
        f = now_ps();                             // cfg_load low since before; the end waits from here
        dir_done = 1;
    endtask

    // ------------------------------------------------------------------ the model's ports and output
    // A change of the model's trim or chop_en is judged when time moves on: it must share its time
    // step with a rising clk at the model, or with a fall of rst_n (afe_ctrl's asynchronous reset).
    longint     m_t = -1;
    bit         m_pos, m_rfall, m_chg;
    logic       m_clk, m_rst;
    logic [5:0] m_ctl;
    int         c_mchg_clk = 0, c_mchg_rst = 0, n_vout = 0, n_nan = 0;
    bit         nan_now = 0;

    task automatic m_settle();
        if (m_chg) begin
            if (m_pos) c_mchg_clk++;
            else if (m_rfall) c_mchg_rst++;
            else begin
                t_judged = m_t;
                fail($sformatf("model's controls changed to %s off a rising clk", w2s(m_ctl)));
                t_judged = -1;
            end
        end
        m_chg = 0;
    endtask

    task automatic m_wake();
        longint s;
        s = now_ps();
        if (s != m_t) begin
            if (m_t >= 0) m_settle();
            m_t = s;
            {m_pos, m_rfall, m_chg} = '0;
        end
        if (u_model.clk !== m_clk) begin
            if (u_model.clk === 1'b1) m_pos = 1;
            m_clk = u_model.clk;
        end
        if (rst_n !== m_rst) begin
            if (rst_n === 1'b0) m_rfall = 1;
            m_rst = rst_n;
        end
        if ({u_model.trim, u_model.chop_en} !== m_ctl) begin
            m_chg = 1;
            m_ctl = {u_model.trim, u_model.chop_en};
        end
    endtask

    initial begin
        m_wake();
        forever begin
            @(u_model.clk or u_model.trim or u_model.chop_en or rst_n);
            m_wake();
        end
    end

    always @(vout) begin                          // NaN (or inf) out of the model, each episode once
        logic [63:0] b;
        b = $realtobits(vout);
        n_vout++;
        if (b[62:52] == 11'h7ff) begin
            if (!nan_now) begin
                n_nan++;
                fail($sformatf("model's vout is %g", vout));
            end
            nan_now = 1;
        end else nan_now = 0;
    end

    // ------------------------------------------------------------------ scoreboard
    // Every wake records what changed; when time moves on, the step just ended is judged on its
    // settled values, so the order of updates inside a time step does not matter.
    logic       s_clk, s_rst, s_load;             // values last seen
    logic [5:0] s_word, s_out;
    logic       b_load;                           // values at the start of the current step
    logic [5:0] b_out;
    longint     t_cur = -1;
    bit         f_pos, f_neg, f_rfall, f_lrise, f_lfall, f_word;

    bit         p_valid = 0;                      // a load waiting to be taken
    longint     p_r;
    logic [5:0] p_w;
    logic [5:0] exp_out = 'x;
    bit         seen_reset = 0;
    longint     last_rise = -1, last_fall = -1, last_pos = -1;
    longint     lat_min = -1, lat_max = -1;
    int         n_periods = 0;

    // coverage: every case the rules name must have occurred
    int c_loads = 0, c_taken = 0, c_hidden = 0, c_low_exact = 0, c_high_exact = 0;
    int c_on_edge = 0, c_before = 0, c_after = 0, c_w0 = 0, c_w31 = 0, c_w16 = 0, c_chop0 = 0,
        c_chop1 = 0, c_rst_high = 0, c_rst_low = 0, c_rst_edge = 0, c_word_low = 0, c_limit_hold = 0;

    function automatic string w2s(logic [5:0] v);
        return $sformatf("trim %0d chop_en %b", v[5:1], v[0]);
    endfunction

    task automatic settle(longint t);
        longint lat;
        t_judged = t;
        if (seen_reset && $isunknown(s_out)) fail($sformatf("outputs unknown (%b) in step %0d ps", s_out, t));
        if (f_rfall) begin
            n_checks++;
            if (s_out !== RESET_WORD)
                fail($sformatf("reset fell at %0d ps and outputs are %s, not 16/1", t, w2s(s_out)));
            if (seen_reset) begin
                if (b_load === 1'b1) c_rst_high++; else c_rst_low++;
                if (f_pos) c_rst_edge++;
            end
            p_valid = 0;
            exp_out = RESET_WORD;
            seen_reset = 1;
        end else if (s_rst !== 1'b1) begin
            if (s_out !== b_out) fail($sformatf("outputs moved in reset, to %s", w2s(s_out)));
        end else if (s_out !== b_out) begin
            n_checks++;
            if (!f_pos) fail($sformatf("outputs changed to %s off a rising clk edge", w2s(s_out)));
            if (!p_valid)
                fail($sformatf("outputs changed to %s with no load pending", w2s(s_out)));
            else begin
                lat = t - p_r;
                if (lat < LAT_MIN || lat > LAT_MAX)
                    fail($sformatf("word taken %0d ps after cfg_load rose at %0d ps (bound %0d to %0d)",
                                   lat, p_r, LAT_MIN, LAT_MAX));
                if (s_out !== p_w)
                    fail($sformatf("outputs took %s, the load was %s", w2s(s_out), w2s(p_w)));
                else c_taken++;
                if (lat_min < 0 || lat < lat_min) lat_min = lat;
                if (lat > lat_max) lat_max = lat;
                p_valid = 0;
            end
            exp_out = s_out;                      // follow the design after a failure
        end
        if (f_lrise) begin
            if (s_rst !== 1'b1) fail("bench: cfg_load rose in reset");
            else begin
                if (p_valid) fail("bench: a load before the last was taken");
                if (last_fall >= 0 && t - last_fall < 3 * T)
                    fail($sformatf("bench: cfg_load low for only %0d ps", t - last_fall));
                if (last_fall >= 0 && t - last_fall == 3 * T) c_low_exact++;
                p_valid = 1;
                p_r = t;
                p_w = s_word;
                c_loads++;
                if (!dir_active) begin            // coverage of the random loads only
                    if (f_pos) c_on_edge++;
                    else if (t - last_pos <= 5) c_after++;
                    else if (last_pos + T - t <= 5) c_before++;
                    if (s_word[5:1] == 5'd0) c_w0++;
                    if (s_word[5:1] == 5'd31) c_w31++;
                    if (s_word[5:1] == 5'd16) c_w16++;
                    if (s_word[0]) c_chop1++; else c_chop0++;
                end
            end
            last_rise = t;
        end
        if (f_lfall) begin
            if (last_rise >= 0 && t - last_rise < 3 * T)
                fail($sformatf("bench: cfg_load high for only %0d ps", t - last_rise));
            if (last_rise >= 0 && t - last_rise == 3 * T) c_high_exact++;
            last_fall = t;
        end
        if (f_word && b_load === 1'b1 && s_load === 1'b1) fail("bench: word changed with cfg_load high");
        if (f_word && s_load === 1'b0 && s_rst === 1'b1) c_word_low++;
        if (f_word && t == last_fall + 1 && last_fall - last_rise == 3 * T) c_limit_hold++;
        if (f_neg && seen_reset) begin
            n_checks++;
            if (s_out !== exp_out)
                fail($sformatf("at a falling clk outputs are %s, expected %s", w2s(s_out), w2s(exp_out)));
        end
        t_judged = -1;
    endtask

    task automatic deadline(longint s);           // s: a later step; all before it are settled
        if (p_valid && s > p_r + LAT_MAX) begin
            t_judged = p_r + LAT_MAX;
            n_checks++;
            if (s_out !== p_w)
                fail($sformatf("load of %s at %0d ps not taken within %0d ps; outputs %s",
                               w2s(p_w), p_r, LAT_MAX, w2s(s_out)));
            else c_hidden++;                      // the word equalled the outputs already
            exp_out = s_out;
            p_valid = 0;
            t_judged = -1;
        end
    endtask

    task automatic report();
        $display("afe_ctrl_tb: %0d loads, %0d taken with a visible change, %0d equal to the outputs already",
                 c_loads, c_taken, c_hidden);
        $display("afe_ctrl_tb: latency seen %0d to %0d ps (bound %0d to %0d)", lat_min, lat_max, LAT_MIN, LAT_MAX);
        $display("afe_ctrl_tb: rises on an edge %0d, 1-5 ps before %0d, 1-5 ps after %0d; exactly 3 periods high %0d, low %0d",
                 c_on_edge, c_before, c_after, c_high_exact, c_low_exact);
        $display("afe_ctrl_tb: words 0: %0d, 31: %0d, 16: %0d, chop 0: %0d, chop 1: %0d; words with cfg_load low %0d",
                 c_w0, c_w31, c_w16, c_chop0, c_chop1, c_word_low);
        $display("afe_ctrl_tb: resets with cfg_load high %0d, low %0d, on a rising edge %0d; %0d checks",
                 c_rst_high, c_rst_low, c_rst_edge, n_checks);
        $display("afe_ctrl_tb: word changed 1 ps after cfg_load fell from exactly 3 periods high %0d", c_limit_hold);
        m_settle();
        $display("afe_ctrl_tb: model: controls changed at a rising clk %0d, at a reset %0d; vout changed %0d times, nan %0d; errors %0d",
                 c_mchg_clk, c_mchg_rst, n_vout, n_nan, u_model.errors);
        if (u_model.errors != 0) fail($sformatf("model counted %0d unknown controls", u_model.errors));
        if (!dir_done) fail("bench: the directed phases around the model did not run to their end");
        if (c_mchg_clk == 0 || c_mchg_rst == 0 || n_vout == 0)
            fail("bench: the model's controls or output never changed (see the counts above)");
        if (c_loads != n_loads + n_dir_loads)
            fail($sformatf("bench: %0d loads seen, %0d applied", c_loads, n_loads + n_dir_loads));
        if (c_taken == 0 || c_hidden == 0 || c_on_edge == 0 || c_before == 0 || c_after == 0 ||
            c_high_exact == 0 || c_low_exact == 0 || c_w0 == 0 || c_w31 == 0 || c_w16 == 0 ||
            c_chop0 == 0 || c_chop1 == 0 || c_rst_high == 0 || c_rst_low == 0 || c_word_low == 0 ||
            c_limit_hold == 0)
            fail("bench: a case of the rules was not exercised (see the counts above)");
        if (n_checks == 0) begin
            $display("afe_ctrl_tb: no check ran");
            $display("failures = 1");
        end else
            $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic wake();
        longint s;
        s = now_ps();
        if (s != t_cur) begin
            if (t_cur >= 0) settle(t_cur);
            deadline(s);
            t_cur = s;
            b_load = s_load;
            b_out = s_out;
            {f_pos, f_neg, f_rfall, f_lrise, f_lfall, f_word} = '0;
        end
        if (clk !== s_clk) begin
            if (clk === 1'b1) begin
                f_pos = 1; last_pos = s;
                if (++n_periods > 40 * n_loads + 100 + DIRECTED_PERIODS) begin
                    fail("bench: stimulus did not finish within its count of periods");
                    report();
                end
            end else f_neg = 1;
            s_clk = clk;
        end
        if (rst_n !== s_rst) begin
            if (rst_n === 1'b0) f_rfall = 1;
            s_rst = rst_n;
        end
        if (cfg_load !== s_load) begin
            if (cfg_load === 1'b1) f_lrise = 1;
            if (cfg_load === 1'b0 && s_load === 1'b1) f_lfall = 1;
            s_load = cfg_load;
        end
        if ({cfg_trim, cfg_chop} !== s_word) begin
            f_word = 1;
            s_word = {cfg_trim, cfg_chop};
        end
        s_out = {trim, chop_en};
        if (done) begin
            settle(t_cur);
            deadline(s + 1);
            report();
        end
    endtask

    initial begin                                 // a first look at time 0, whatever runs first
        wake();
        forever begin
            @(clk or rst_n or cfg_load or cfg_trim or cfg_chop or trim or chop_en or done);
            wake();
        end
    end
endmodule
