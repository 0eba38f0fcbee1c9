`include "disciplines.vams"

// Thresholds at 1.2 and 1.5 V of VDDC are the schematic's offset bench figures in
// doc/active_diode.rst (Comparator). On-resistance, delay and the anode branch's current are the
// transistor conduction bench's at 220 mV and 1.2 V (doc/active_diode.rst, Behavioural model).
module active_diode(A, K, VDDC, VSS, PH, INH);
    inout A, K, VDDC, VSS, PH, INH;
    electrical A, K, VDDC, VSS, PH, INH, state;

    // 0 tt, 1 ss_cold, 2 ff_hot
    parameter integer corner = 0 from [0:2];

    real on_low, on_high, off_low, off_high, resistance, delay, anode_current, wake;
    real supply, share, turn_on, turn_off, forward, closed, threshold, awake, free, decision;

    analog begin
        // figures of the corner
        if (corner == 2) begin
            on_low = 13.02e-3; on_high = 12.56e-3; off_low = 2.83e-3; off_high = 2.37e-3;
            resistance = 528; delay = 7.7e-6; anode_current = 50.2e-9; wake = 0.442;
        end else if (corner == 1) begin
            on_low = 8.66e-3; on_high = 8.40e-3; off_low = 2.21e-3; off_high = 1.87e-3;
            resistance = 381; delay = 21.6e-6; anode_current = 9.2e-9; wake = 1.018;
        end else begin
            on_low = 11.04e-3; on_high = 10.62e-3; off_low = 2.59e-3; off_high = 2.13e-3;
            resistance = 465; delay = 7.2e-6; anode_current = 27.3e-9; wake = 0.712;
        end

        // thresholds at this supply
        supply = V(VDDC, VSS);
        share = (supply - 1.2) / 0.3;
        turn_on = on_low + (on_high - on_low) * share;
        turn_off = off_low + (off_high - off_low) * share;

        // hysteresis on the forward voltage
        forward = V(A, K);
        closed = 0.5 * (1 + tanh((V(state) - 0.5) / 0.05));
        threshold = turn_on + (turn_off - turn_on) * closed;
        decision = 0.5 * (1 + tanh((forward - threshold) / 0.1e-3));

        // wait flag and interlock
        awake = 0.5 * (1 + tanh((supply - wake) / 0.01));
        free = 0.5 * (1 - tanh((V(INH, VSS) - supply / 2) / 0.05));

        // The decision reaches the pass gate through a first-order lag whose half-way point lies one
        // delay after the forward voltage crosses its threshold.
        I(state) <+ V(state) - decision * awake * free;
        I(state) <+ ddt(delay / ln(2) * V(state));

        I(A, K) <+ closed * forward / resistance;
        I(VDDC, A) <+ anode_current * awake;
        I(PH, VSS) <+ (V(PH, VSS) - closed * supply) / 1e3;
    end
endmodule
