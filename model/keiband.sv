// Real-number model of the keiband modulator: tank, input transconductor, sinusoidal DAC and comparator.
// At each rising clk edge it carries the tank from the last sampling instant to the next one in short
// steps and takes the decision there. The tank is discretised exactly over every step, with its loss at the
// envelope of that moment, and the input, DAC and noise currents are held over the step at their mid-step
// values. Every figure comes from a parameter file that the model bench writes from block simulations at
// one corner (+params=FILE); without one the model takes the nominal loop of the plan.
`timescale 1ps/1fs

module keiband_model (
    input  logic clk,
    input  real  in_amplitude,
    input  real  in_frequency,
    output logic dout,
    output logic clkout
);

    localparam real PI = 3.14159265358979;
    localparam real T = 1.0 / 576.0e6;
    localparam int STEPS = 64;
    localparam int PULSE_POINTS = 64;

    // tank: ringing frequency, the coil's inductance and series resistance, Q against the envelope, noise current
    real f0 = 432.0e6;
    real l_tank = 20.3125e-9;
    real r_coil = 0.0;
    real q_small = 85.0;
    real q_work = 75.0;
    real a_work = 0.10;
    real tank_noise = 0.0;

    // input transconductor, i = gm v (1 - c3 v^2)
    real gm = 1.5e-3;
    real gm_c3 = 0.0;

    // DAC: current of a +1 and of a -1 decision against time from the pulse centre, one period
    real pulse_plus [PULSE_POINTS];
    real pulse_minus [PULSE_POINTS];
    real aux_ohm = 0.0;

    // timing after each rising clk edge: pulse centre and sampling instant; switches after the sampling instant
    real pulse_centre = 400.0e-12;
    real sample_delay = 400.0e-12;
    real latch_delay = 1.5 * T;
    real dout_delay = 1.19e-9;
    real clkout_delay = 80.0e-12;

    // comparator
    real offset = 0.0;
    real comparator_noise = 0.0;
    longint unsigned seed = 64'd1;

    // dither at the comparator: stage outputs (+1 for a one) of a 17-stage LFSR, x^17 + x^14 + 1, shifted
    // once a period after each decision and preset at power-up, summed with weights into dither_amplitude
    localparam int DITHER_TAPS = 3;
    real dither_amplitude = 0.0;
    int dither_tap [DITHER_TAPS] = '{1, 7, 13};
    real dither_weight [DITHER_TAPS] = '{1.0 / 3.0, 1.0 / 3.0, 1.0 / 3.0};
    logic [16:0] lfsr = '1;

    // decisions low-passed, y += a (d - y) each period, and fed back against the comparator as gain y; the
    // low-pass can take each decision feedback_delay periods late (0 or 1)
    real feedback_gain = 0.0;
    real feedback_coefficient = 0.0;
    int feedback_delay = 0;
    real feedback = 0.0;
    int previous = 0;

    // open loop: one decision of +1 at cycle impulse_at and no DAC current otherwise
    int open_loop = 0;
    int impulse_at = 4;

    // state: the tank, the steering in force and up to two decisions waiting for their switch instant
    real c_tank, g_small, g_slope;
    real v = 0.0, il = 0.0, t_now = 0.0;
    int n = 0;
    int steer = 0;
    int waiting = 0;
    int wait_value [2];
    real wait_time [2];

    // nominal loop: raised cosine of 0.26 mA mean into the tank, aux path at 0.8 of 4 I2 R_sum = 25 mV
    task automatic nominal_pulse();
        for (int k = 0; k < PULSE_POINTS; k++) begin
            real tau;
            tau = (k + 0.5) / PULSE_POINTS - 0.5;
            pulse_plus[k] = 0.26e-3 * (1.0 + $cos(2.0 * PI * tau));
            pulse_minus[k] = pulse_plus[k];
        end
        aux_ohm = 25.0e-3 / (2.0 * 0.26e-3) * 0.8;
    endtask

    task automatic read_parameters();
        string path, name;
        int fd, code, index;
        real value, second;
        if (!$value$plusargs("params=%s", path)) return;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "keiband_model: cannot open %s", path);
        while (!$feof(fd)) begin
            code = $fscanf(fd, "%s", name);
            if (code != 1) break;
            if (name == "pulse") begin
                code = $fscanf(fd, "%d %f %f", index, value, second);
                if (code != 3 || index < 0 || index >= PULSE_POINTS) $fatal(1, "keiband_model: bad pulse line in %s", path);
                pulse_plus[index] = value;
                pulse_minus[index] = second;
                continue;
            end
            code = $fscanf(fd, "%f", value);
            if (code != 1) $fatal(1, "keiband_model: no value for %s in %s", name, path);
            case (name)
                "f0": f0 = value;
                "l_tank": l_tank = value;
                "r_coil": r_coil = value;
                "q_small": q_small = value;
                "q_work": q_work = value;
                "a_work": a_work = value;
                "tank_noise": tank_noise = value;
                "gm": gm = value;
                "gm_c3": gm_c3 = value;
                "aux_ohm": aux_ohm = value;
                "pulse_centre": pulse_centre = value;
                "sample_delay": sample_delay = value;
                "latch_delay": latch_delay = value;
                "dout_delay": dout_delay = value;
                "clkout_delay": clkout_delay = value;
                "offset": offset = value;
                "comparator_noise": comparator_noise = value;
                "seed": seed = longint'(value);
                "dither_amplitude": dither_amplitude = value;
                "dither_tap0": dither_tap[0] = int'(value);
                "dither_tap1": dither_tap[1] = int'(value);
                "dither_tap2": dither_tap[2] = int'(value);
                "dither_weight0": dither_weight[0] = value;
                "dither_weight1": dither_weight[1] = value;
                "dither_weight2": dither_weight[2] = value;
                "lfsr_state": lfsr = 17'(longint'(value));
                "feedback_gain": feedback_gain = value;
                "feedback_coefficient": feedback_coefficient = value;
                "feedback_delay": feedback_delay = int'(value);
                "open_loop": open_loop = int'(value);
                "impulse_at": impulse_at = int'(value);
                default: $fatal(1, "keiband_model: unknown parameter %s in %s", name, path);
            endcase
        end
        $fclose(fd);
    endtask

    // seeded Gaussian draws: xorshift64* and Box-Muller
    function automatic real uniform();
        seed ^= seed >> 12;
        seed ^= seed << 25;
        seed ^= seed >> 27;
        return (real'((seed * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    function automatic real dither();
        real sum;
        sum = 0.0;
        for (int k = 0; k < DITHER_TAPS; k++)
            sum += dither_weight[k] * (lfsr[dither_tap[k] - 1] ? 1.0 : -1.0);
        return dither_amplitude * sum;
    endfunction

    // DAC current at time t, steered by the decision whose switch instant came last
    function automatic real pulse_at(logic plus, real t);
        real phase, position, fraction;
        int k0, k1;
        phase = (t - pulse_centre) / T;
        phase = phase - $floor(phase + 0.5);
        position = (phase + 0.5) * PULSE_POINTS - 0.5;
        k0 = int'($floor(position));
        fraction = position - k0;
        k1 = (k0 + 1 + PULSE_POINTS) % PULSE_POINTS;
        k0 = (k0 + PULSE_POINTS) % PULSE_POINTS;
        if (plus) return pulse_plus[k0] * (1.0 - fraction) + pulse_plus[k1] * fraction;
        return pulse_minus[k0] * (1.0 - fraction) + pulse_minus[k1] * fraction;
    endfunction

    function automatic real dac_current(real t);
        int d;
        d = steer;
        for (int k = 0; k < waiting; k++)
            if (t >= wait_time[k]) d = wait_value[k];
        if (d > 0) return pulse_at(1'b1, t);
        if (d < 0) return -pulse_at(1'b0, t);
        return 0.0;
    endfunction

    function automatic real input_current(real t);
        real vin;
        vin = in_amplitude * $sin(2.0 * PI * in_frequency * t);
        return gm * vin * (1.0 - gm_c3 * vin * vin);
    endfunction

    // C dv/dt = -g v - il + i, L dil/dt = v - r il, over h with i held: exact for the linear tank
    task automatic advance(real h, real current);
        real g, alpha, wd, decay, c, s, il_steady, v_steady, dv, dil;
        g = g_small + g_slope * (v * v + l_tank / c_tank * il * il);
        alpha = (g / c_tank + r_coil / l_tank) / 2.0;
        wd = $sqrt((1.0 + g * r_coil) / (l_tank * c_tank) - alpha * alpha);
        decay = $exp(-alpha * h);
        c = $cos(wd * h);
        s = $sin(wd * h) / wd;
        il_steady = current / (1.0 + g * r_coil);
        v_steady = r_coil * il_steady;
        dv = v - v_steady;
        dil = il - il_steady;
        v = v_steady + decay * (c * dv + s * ((alpha - g / c_tank) * dv - dil / c_tank));
        il = il_steady + decay * (c * dil + s * (dv / l_tank + (alpha - r_coil / l_tank) * dil));
        t_now += h;
    endtask

    task automatic step(real h);
        real middle, current;
        middle = t_now + h / 2.0;
        current = input_current(middle) + dac_current(middle);
        if (tank_noise > 0.0) current += tank_noise / $sqrt(2.0 * h) * gaussian();
        advance(h, current);
    endtask

    // carry the tank to time t_end, splitting the step at any switch instant
    task automatic run_to(real t_end);
        real h, stop;
        h = T / STEPS;
        while (t_end - t_now > 1.0e-18) begin
            stop = t_now + h;
            if (stop > t_end) stop = t_end;
            for (int k = 0; k < waiting; k++)
                if (wait_time[k] > t_now && wait_time[k] < stop) stop = wait_time[k];
            step(stop - t_now);
        end
    endtask

    initial begin
        real omega0, alpha_small, alpha_work;
        nominal_pulse();
        read_parameters();
        // C and the parallel loss ring at f0 and decay at the Q of the envelope, with the coil's loss in series
        omega0 = 2.0 * PI * f0;
        alpha_small = omega0 / (2.0 * q_small);
        alpha_work = omega0 / (2.0 * q_work);
        c_tank = 1.0 / (l_tank * (omega0 * omega0 + alpha_small * alpha_small
                                  - (2.0 * alpha_small - r_coil / l_tank) * r_coil / l_tank));
        g_small = c_tank * (2.0 * alpha_small - r_coil / l_tank);
        g_slope = 2.0 * c_tank * (alpha_work - alpha_small) / (a_work * a_work);
        if (lfsr == 17'd0) $fatal(1, "keiband_model: the LFSR cannot start from all zeros");
        if (feedback_delay != 0 && feedback_delay != 1) $fatal(1, "keiband_model: a feedback delay of %0d periods", feedback_delay);
        for (int k = 0; k < DITHER_TAPS; k++)
            if (dither_tap[k] < 1 || dither_tap[k] > 17) $fatal(1, "keiband_model: no LFSR stage %0d", dither_tap[k]);
        t_now = sample_delay - T;
    end

    // one sampling instant a clock period
    always @(posedge clk) begin
        real sampled;
        int d;
        run_to(n * T + sample_delay);
        sampled = v + aux_ohm * dac_current(t_now);
        if (open_loop != 0) begin
            d = (n == impulse_at) ? 1 : 0;
            $display("sample %0d %.9e", n, sampled);
        end else begin
            d = (sampled + offset + dither() - feedback_gain * feedback + comparator_noise * gaussian() >= 0.0) ? 1 : -1;
        end
        feedback += feedback_coefficient * ((feedback_delay != 0 ? previous : d) - feedback);
        previous = d;
        lfsr = {lfsr[15:0], lfsr[16] ^ lfsr[13]};

        // switched decisions are in force; the latch chain steers this one latch_delay after the sampling instant
        while (waiting > 0 && wait_time[0] <= t_now) begin
            steer = wait_value[0];
            wait_value[0] = wait_value[1];
            wait_time[0] = wait_time[1];
            waiting--;
        end
        if (waiting == 2) $fatal(1, "keiband_model: a latch delay of %g s leaves three decisions in flight", latch_delay);
        wait_value[waiting] = d;
        wait_time[waiting] = t_now + latch_delay;
        waiting++;
        n++;
        dout <= #(dout_delay * 1.0e12) (d > 0);
    end

    always @(clk) clkout <= #(clkout_delay * 1.0e12) clk;

endmodule
