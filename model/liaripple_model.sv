// =============================================================================
// liaripple_model.sv : real-number model of the ring and samplers
// =============================================================================

`timescale 1ps/1ps

module liaripple_model (
    input  logic        clk,
    output logic [15:0] ph,
    output longint      count,
    output real         phase_steps,
    output logic        metastable
);

    localparam int  STEPS     = 16;
    localparam int  MAX_TONES = 4;
    localparam int  HARMONICS = 8;
    localparam real PI        = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // tuning curve f(v) = f0 + k1 v + k2 v^2 + k3 v^3 + lag d(v^2)/dt
    // + lag3 d(v^3)/dt, v at the gate, and a slow drift of the centre,
    // f0 + drift t + drift2 t^2
    real f0_hz        = 87.5e6;
    real k1_hz_per_v  = 0.0;
    real k2_hz_per_v2 = 0.0;
    real k3_hz_per_v3 = 0.0;
    real lag_hz_s_per_v2 = 0.0;
    real lag_hz_s_per_v3 = 0.0;
    real clock_hz     = 200e6;
    real drift_hz_per_s  = 0.0;
    real drift_hz_per_s2 = 0.0;
    real start_steps  = 0.0;

    // input: tones and one rectangular pulse
    int  tones = 0;
    real tone_v   [1:MAX_TONES];
    real tone_hz  [1:MAX_TONES];
    real tone_rad [1:MAX_TONES];
    real pulse_v       = 0.0;
    real pulse_start_s = 0.0;
    real pulse_stop_s  = 0.0;

    // stage delay deviations, samplers and noise
    real mismatch_steps [STEPS];
    real offset_v       [STEPS];
    real slew_v_per_s          = 1e10;
    real decision_s            = 1e-9;
    real meta_window_s         = 0.0;
    real jitter_s              = 0.0;
    real fm_noise_hz2_per_hz   = 0.0;
    real input_noise_v2_per_hz = 0.0;
    int  noise = 0;
    int  seed  = 1;

    // mismatch as a Fourier series in the phase, and offsets in steps
    real mismatch_cos [1:HARMONICS];
    real mismatch_sin [1:HARMONICS];
    real offset_steps [STEPS];

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    function automatic void set_value(input string name, input real value);
        int index;
        string field;
        if      (name == "f0_hz")                 f0_hz = value;
        else if (name == "k1_hz_per_v")           k1_hz_per_v = value;
        else if (name == "k2_hz_per_v2")          k2_hz_per_v2 = value;
        else if (name == "k3_hz_per_v3")          k3_hz_per_v3 = value;
        else if (name == "lag_hz_s_per_v2")       lag_hz_s_per_v2 = value;
        else if (name == "lag_hz_s_per_v3")       lag_hz_s_per_v3 = value;
        else if (name == "clock_hz")              clock_hz = value;
        else if (name == "drift_hz_per_s")        drift_hz_per_s = value;
        else if (name == "drift_hz_per_s2")       drift_hz_per_s2 = value;
        else if (name == "start_steps")           start_steps = value;
        else if (name == "tones")                 tones = int'(value);
        else if (name == "pulse_v")               pulse_v = value;
        else if (name == "pulse_start_s")         pulse_start_s = value;
        else if (name == "pulse_stop_s")          pulse_stop_s = value;
        else if (name == "slew_v_per_s")          slew_v_per_s = value;
        else if (name == "decision_s")            decision_s = value;
        else if (name == "meta_window_s")         meta_window_s = value;
        else if (name == "jitter_s")              jitter_s = value;
        else if (name == "fm_noise_hz2_per_hz")   fm_noise_hz2_per_hz = value;
        else if (name == "input_noise_v2_per_hz") input_noise_v2_per_hz = value;
        else if (name == "noise")                 noise = int'(value);
        else if (name == "seed")                  seed = int'(value);
        else begin
            index = -1;
            for (int i = 0; i < STEPS; i++) begin
                if (name == $sformatf("mismatch_steps_%0d", i)) begin
                    mismatch_steps[i] = value;
                    index = i;
                end
                if (name == $sformatf("offset_v_%0d", i)) begin
                    offset_v[i] = value;
                    index = i;
                end
            end
            for (int i = 1; i <= MAX_TONES; i++) begin
                if (name == $sformatf("tone_v_%0d", i))   begin tone_v[i] = value;   index = i; end
                if (name == $sformatf("tone_hz_%0d", i))  begin tone_hz[i] = value;  index = i; end
                if (name == $sformatf("tone_rad_%0d", i)) begin tone_rad[i] = value; index = i; end
            end
            if (index < 0) $fatal(1, "liaripple_model: unknown parameter %s", name);
        end
    endfunction

    task automatic read_parameters();
        string path;
        int    file;
        int    fields;
        string name;
        real   value;
        string line;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "liaripple_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "liaripple_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2) $fatal(1, "liaripple_model: cannot read '%s' in %s", line, path);
            set_value(name, value);
        end
        $fclose(file);
        if (tones < 0 || tones > MAX_TONES) $fatal(1, "liaripple_model: %0d tones", tones);
        if (clock_hz <= 0 || f0_hz <= 0) $fatal(1, "liaripple_model: clock and centre must be positive");
    endtask

    // The deviation of stage k moves the crossing of threshold k by
    // mismatch_steps[k]. The measured phase is s + e(s), with e the
    // trigonometric interpolant of the negated deviations, their mean
    // removed, so that e(k) = -(d[k] - mean).
    task automatic expand_mismatch();
        real mean;
        real deviation [STEPS];
        mean = 0.0;
        for (int k = 0; k < STEPS; k++) mean += mismatch_steps[k] / STEPS;
        for (int k = 0; k < STEPS; k++) deviation[k] = -(mismatch_steps[k] - mean);
        for (int m = 1; m <= HARMONICS; m++) begin
            mismatch_cos[m] = 0.0;
            mismatch_sin[m] = 0.0;
            for (int k = 0; k < STEPS; k++) begin
                mismatch_cos[m] += deviation[k] * $cos(2.0 * PI * m * k / STEPS);
                mismatch_sin[m] += deviation[k] * $sin(2.0 * PI * m * k / STEPS);
            end
            mismatch_cos[m] *= (m == HARMONICS) ? 1.0 / STEPS : 2.0 / STEPS;
            mismatch_sin[m] *= (m == HARMONICS) ? 0.0 : 2.0 / STEPS;
        end
        for (int k = 0; k < STEPS; k++)
            offset_steps[k] = offset_v[k] / slew_v_per_s * STEPS * f0_hz;
    endtask

    // -------------------------------------------------------------------------
    // Closed-form phase
    // -------------------------------------------------------------------------

    // Integral of cos(w t + theta) from ta to tb
    function automatic real integral_cos(input real w, input real theta, input real ta, input real tb);
        if (w > -1e-6 && w < 1e-6) return (tb - ta) * $cos(theta);
        return ($sin(w * tb + theta) - $sin(w * ta + theta)) / w;
    endfunction

    // Integral of f(v(t)) + lag d(v^2)/dt + lag3 d(v^3)/dt from ta to tb in cycles, where v
    // is the tones plus a constant c over the interval. The lag term stands
    // for the control nodes' delay, which follows the modulated current. The constant is one more component of
    // zero frequency, and the powers of v are expanded into sums and
    // differences of the components' angles.
    function automatic real cycles(input real ta, input real tb, input real c);
        real amplitude [0:MAX_TONES];
        real omega     [0:MAX_TONES];
        real theta     [0:MAX_TONES];
        real linear, square, cube;
        int  n;
        n = tones + 1;
        amplitude[0] = c;
        omega[0]     = 0.0;
        theta[0]     = 0.0;
        for (int i = 1; i <= tones; i++) begin
            amplitude[i] = tone_v[i];
            omega[i]     = 2.0 * PI * tone_hz[i];
            theta[i]     = tone_rad[i];
        end

        linear = 0.0;
        for (int j = 0; j < n; j++)
            linear += amplitude[j] * integral_cos(omega[j], theta[j], ta, tb);

        // cos a cos b = (cos(a + b) + cos(a - b)) / 2
        square = 0.0;
        for (int j = 0; j < n; j++)
            for (int l = 0; l < n; l++)
                square += amplitude[j] * amplitude[l] / 2.0
                        * (integral_cos(omega[j] + omega[l], theta[j] + theta[l], ta, tb)
                         + integral_cos(omega[j] - omega[l], theta[j] - theta[l], ta, tb));

        // cos a cos b cos c = (cos(a+b+c) + cos(a+b-c) + cos(a-b+c) + cos(-a+b+c)) / 4
        cube = 0.0;
        for (int j = 0; j < n; j++)
            for (int l = 0; l < n; l++)
                for (int m = 0; m < n; m++)
                    cube += amplitude[j] * amplitude[l] * amplitude[m] / 4.0
                          * (integral_cos(omega[j] + omega[l] + omega[m], theta[j] + theta[l] + theta[m], ta, tb)
                           + integral_cos(omega[j] + omega[l] - omega[m], theta[j] + theta[l] - theta[m], ta, tb)
                           + integral_cos(omega[j] - omega[l] + omega[m], theta[j] - theta[l] + theta[m], ta, tb)
                           + integral_cos(-omega[j] + omega[l] + omega[m], -theta[j] + theta[l] + theta[m], ta, tb));

        return f0_hz * (tb - ta)
             + drift_hz_per_s * (tb ** 2 - ta ** 2) / 2.0 + drift_hz_per_s2 * (tb ** 3 - ta ** 3) / 3.0
             + k1_hz_per_v * linear + k2_hz_per_v2 * square + k3_hz_per_v3 * cube
             + lag_hz_s_per_v2 * (input_at(tb, c) ** 2 - input_at(ta, c) ** 2)
             + lag_hz_s_per_v3 * (input_at(tb, c) ** 3 - input_at(ta, c) ** 3);
    endfunction

    function automatic real input_at(input real t, input real c);
        real v;
        v = c;
        for (int i = 1; i <= tones; i++)
            v += tone_v[i] * $cos(2.0 * PI * tone_hz[i] * t + tone_rad[i]);
        return v;
    endfunction

    // The pulse splits an interval at its edges, so that each piece has one
    // constant.
    function automatic real advance_cycles(input real ta, input real tb, input real held);
        real edges [4];
        real level, total, middle;
        int  count_edges;
        edges[0] = ta;
        count_edges = 1;
        if (pulse_start_s > ta && pulse_start_s < tb) begin
            edges[count_edges] = pulse_start_s;
            count_edges = count_edges + 1;
        end
        if (pulse_stop_s > ta && pulse_stop_s < tb) begin
            edges[count_edges] = pulse_stop_s;
            count_edges = count_edges + 1;
        end
        edges[count_edges] = tb;
        total = 0.0;
        for (int i = 0; i < count_edges; i++) begin
            middle = 0.5 * (edges[i] + edges[i + 1]);
            level = (middle > pulse_start_s && middle < pulse_stop_s) ? pulse_v : 0.0;
            total += cycles(edges[i], edges[i + 1], held + level);
        end
        return total;
    endfunction

    // Measured phase in steps: the stage deviations bend the phase that the
    // thresholds see
    function automatic real measured(input real steps);
        real result;
        result = steps;
        for (int m = 1; m <= HARMONICS; m++)
            result += mismatch_cos[m] * $cos(2.0 * PI * m * steps / STEPS)
                    + mismatch_sin[m] * $sin(2.0 * PI * m * steps / STEPS);
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------

    function automatic real uniform();
        int draw;
        draw = $random(seed);
        return ((draw & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // -------------------------------------------------------------------------
    // Samplers
    // -------------------------------------------------------------------------

    // Phase k is high while (s - k) mod 16 lies in [0, 8). An offset delays
    // the rising decision and advances the falling one by the same phase.
    function automatic logic sampled(input real steps, input int k);
        real u;
        u = steps - k - offset_steps[k];
        u = u - STEPS * $floor(u / STEPS);
        return u < STEPS / 2 - 2.0 * offset_steps[k];
    endfunction

    // A sampler whose input crosses within the window of its decision
    // instant has not resolved by the capturing edge.
    function automatic logic undecided(input real steps, input int k);
        real u, window;
        u = steps - k - STEPS * $floor((steps - k) / STEPS);
        window = meta_window_s * STEPS * f0_hz;
        return distance(u, offset_steps[k]) < window
            || distance(u, STEPS / 2 - offset_steps[k]) < window;
    endfunction

    function automatic real distance(input real u, input real threshold);
        real d;
        d = u - threshold - STEPS * $floor((u - threshold) / STEPS);
        return (d < STEPS - d) ? d : STEPS - d;
    endfunction

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    real   last_time_s;
    real   ring_steps;
    real   held_input;
    real   sample_time_s;
    real   measured_steps;
    logic  bit_value;
    logic  any_near;
    logic [15:0] word;

    initial begin
        foreach (mismatch_steps[k]) begin
            mismatch_steps[k] = 0.0;
            offset_v[k] = 0.0;
        end
        for (int i = 1; i <= MAX_TONES; i++) begin
            tone_v[i] = 0.0;
            tone_hz[i] = 0.0;
            tone_rad[i] = 0.0;
        end
        read_parameters();
        expand_mismatch();
        last_time_s = 0.0;
        ring_steps  = start_steps;
        held_input  = 0.0;
        ph          = '0;
        count       = 0;
        phase_steps = 0.0;
        metastable  = 1'b0;
    end

    // Each clock integrates the ring from the last sampling instant to this
    // one. Jitter moves the instant, so it enters both the sampling and the
    // integration window. Input noise is held over the interval, and the
    // ring's white frequency noise adds a random walk to its phase.
    always @(posedge clk) begin
        sample_time_s = $realtime * 1e-12;
        if (noise != 0) begin
            sample_time_s += jitter_s * gaussian();
            held_input = $sqrt(input_noise_v2_per_hz * clock_hz / 2.0) * gaussian();
        end
        ring_steps += STEPS * advance_cycles(last_time_s, sample_time_s, held_input);
        if (noise != 0)
            ring_steps += STEPS * $sqrt(fm_noise_hz2_per_hz / (2.0 * clock_hz)) * gaussian();
        last_time_s = sample_time_s;

        measured_steps = measured(ring_steps);
        any_near = 1'b0;
        for (int k = 0; k < STEPS; k++) begin
            bit_value = sampled(measured_steps, k);
            if (undecided(measured_steps, k)) begin
                any_near = 1'b1;
                if (noise != 0) bit_value = uniform() < 0.5;
            end
            word[k] = bit_value;
        end

        count       <= longint'($floor(measured_steps));
        phase_steps <= measured_steps;
        metastable  <= any_near;
        ph          <= #(decision_s * 1e12) word;
    end

endmodule
