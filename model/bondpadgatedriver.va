`include "disciplines.vams"

module bondpadgatedriver_va(in, trim0, trim1, trim2, ibias, gate, vddl, vssl, vddh, vssh);
    inout in, trim0, trim1, trim2, ibias, gate, vddl, vssl, vddh, vssh;
    electrical in, trim0, trim1, trim2, ibias, gate, vddl, vssl, vddh, vssh;
    electrical rising, falling, locked;

    // CORE, IN TO Q
    parameter real t_core_rise = 1.0e-9 from (0:inf);
    parameter real a_fall = 0.8e-9 from (0:inf);
    parameter real k_fall = 1.0e-9 from [0:inf);  // starved delay times units
    parameter real base_units = 3 from (0:inf);

    // DRIVER, Q TO GATE
    parameter real t_driver_rise = 0.3e-9 from [0:inf);  // q to the output switch
    parameter real t_driver_fall = 0.3e-9 from [0:inf);
    parameter real r_up = 5 from (0:inf);
    parameter real r_down = 5 from (0:inf);

    // UNDERVOLTAGE LOCKOUT, ON VDDH - VSSH
    parameter real v_assert = 3.37 from (0:inf);  // extracted macro at tt
    parameter real v_release = 3.94 from (0:inf);
    parameter real t_filter = 220e-9 from (0:inf);  // the longest dip to 2.5 V that is ignored
    parameter real t_release = 5e-9 from (0:inf);
    parameter real v_lock_soft = 0.01 from (0:inf);

    // PINS AND SMOOTHING
    parameter real c_in = 5e-15 from [0:inf);
    parameter real r_bias = 65e3 from (0:inf);  // diode-connected reference near 0.65 V at 10 uA
    parameter real v_soft = 0.02 from (0:inf);
    parameter real v_node = 0.02 from (0:inf);  // the path nodes swing 0 to 1 V
    parameter real t_clear = 20e-12 from (0:inf);

    real threshold, level, code, tau_rise, tau_fall, risen, fallen, drive;
    real trip, below, asserting, tau_lock, lockout;
    real unit_c;

    analog begin
        unit_c = 1e-12;

        // SMOOTH THRESHOLDS
        threshold = 0.5 * V(vddl, vssl);
        level = 0.5 * (1 + tanh((V(in, vssl) - threshold) / v_soft));
        code = 0.5 * (1 + tanh((V(trim0, vssl) - threshold) / v_soft))
             + 1.0 * (1 + tanh((V(trim1, vssl) - threshold) / v_soft))
             + 2.0 * (1 + tanh((V(trim2, vssl) - threshold) / v_soft));

        // PATH DELAYS
        // An RC node crosses half its swing after tau ln 2. Each node charges on its own edge
        // and is cleared fast on the other, so no edge remembers the one before it.
        tau_rise = (t_core_rise + t_driver_rise) / ln(2);
        tau_fall = (a_fall + k_fall / (base_units + code) + t_driver_fall) / ln(2);
        I(rising) <+ unit_c * ddt(V(rising));
        I(rising) <+ -unit_c * (level * (1 - V(rising)) / tau_rise - (1 - level) * V(rising) / t_clear);
        I(falling) <+ unit_c * ddt(V(falling));
        I(falling) <+ -unit_c * ((1 - level) * (1 - V(falling)) / tau_fall - level * V(falling) / t_clear);

        // LATCH
        // While in is high the gate follows the rising path, while it is low the falling one,
        // so each edge waits for its own path and the state needs no memory of its own.
        risen = 0.5 * (1 + tanh((V(rising) - 0.5) / v_node));
        fallen = 0.5 * (1 + tanh((V(falling) - 0.5) / v_node));
        drive = level * risen + (1 - level) * (1 - fallen);

        // LOCKOUT
        // locked runs from 0 (released) to 1 (asserted). Its own level moves the trip from the
        // assert to the release, which gives the hysteresis without a discrete state. It rises
        // slowly and falls fast, so dips shorter than the filter's time are ignored.
        trip = v_assert + (v_release - v_assert) * V(locked);
        below = 0.5 * (1 + tanh((trip - V(vddh, vssh)) / v_lock_soft));
        asserting = 0.5 * (1 + tanh((below - V(locked) - 0.1) / 0.05));
        tau_lock = t_release + (t_filter / ln(2) - t_release) * asserting;
        I(locked) <+ unit_c * ddt(V(locked));
        I(locked) <+ -unit_c * (below - V(locked)) / tau_lock;
        lockout = 0.5 * (1 + tanh((V(locked) - 0.5) / v_node));
        drive = drive * (1 - lockout);

        // OUTPUT STAGE
        I(vddh, gate) <+ drive * V(vddh, gate) / r_up;
        I(gate, vssh) <+ (1 - drive) * V(gate, vssh) / r_down;

        // INPUT PINS
        I(in, vssl) <+ c_in * ddt(V(in, vssl));
        I(ibias, vssl) <+ V(ibias, vssl) / r_bias;
    end
endmodule
