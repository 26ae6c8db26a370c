// Behavioural model of the pixel channel: photoreceptor, preamps, level control, differencer and comparators
`include "constants.vams"
`include "disciplines.vams"

// Every state below is a node with a 1 pF capacitor and a conductance of 1 pF/tau to its target
`define STATE_C 1e-12

// PHOTORECEPTOR
// The photocurrent arrives as the voltage of stim, in amperes (as in the benches). pr follows
// a cubic in the natural log of photocurrent plus dark current, with a time constant that
// falls as a power of the current.
module photoreceptor_va(stim, pr);
    inout stim, pr;
    electrical stim, pr;

    parameter real pr_0 = 0.64;              // pr at 1 nA
    parameter real pr_1 = 0.03;              // V per e-fold at 1 nA
    parameter real pr_2 = 0.0;
    parameter real pr_3 = 0.0;
    parameter real tau_1n = 10e-6 from (0:inf);   // time constant at 1 nA
    parameter real tau_exp = 1.0 from [0:2];      // tau scales as (1 nA / i) ** tau_exp
    parameter real dark_70c = 0.5e-12 from [0:inf);  // dark current at 70 C, halving every 7 C
    parameter real i_floor = 1e-16 from (0:inf);

    real i_total, x, target, tau;

    analog begin
        i_total = max(V(stim), 0.0) + dark_70c * pow(2.0, ($temperature - `P_CELSIUS0 - 70.0) / 7.0) + i_floor;
        x = ln(i_total / 1e-9);
        target = pr_0 + pr_1 * x + pr_2 * x * x + pr_3 * x * x * x;
        tau = tau_1n * exp(-tau_exp * x);
        I(pr) <+ `STATE_C * (V(pr) - target) / tau;
        I(pr) <+ ddt(`STATE_C * V(pr));
    end
endmodule

// PREAMP
// out = level + g_1 u + g_2 u^2 + g_3 u^3 with u = ref - in, where ref is the input level that
// the level loop holds the stage against (the replica's input once settled). The coefficients
// move linearly with the log of the replica's photocurrent, which arrives on stim_rep.
module preamp_va(in, ref, stim_rep, out);
    inout in, ref, stim_rep, out;
    electrical in, ref, stim_rep, out;

    parameter real level_0 = 0.9;
    parameter real level_1 = 0.0;
    parameter real g1_0 = 1.7;
    parameter real g1_1 = 0.0;
    parameter real g2_0 = 0.0;
    parameter real g3_0 = 0.0;
    parameter real tau = 1e-6 from (0:inf);   // output time constant
    parameter real i_floor = 1e-16 from (0:inf);

    real x, u, target;

    analog begin
        x = ln((max(V(stim_rep), 0.0) + i_floor) / 1e-9);
        u = V(ref) - V(in);
        target = level_0 + level_1 * x + (g1_0 + g1_1 * x) * u + g2_0 * u * u + g3_0 * u * u * u;
        I(out) <+ `STATE_C * (V(out) - target) / tau;
        I(out) <+ ddt(`STATE_C * V(out));
    end
endmodule

// LEVEL LOOP
// ref moves until the replica stage's output sits at its level: d(ref)/dt = (out_rep - level) / (g tau),
// so that ref settles on the replica's input with the loop's time constant tau.
module level_loop_va(out_rep, stim_rep, ref);
    inout out_rep, stim_rep, ref;
    electrical out_rep, stim_rep, ref;

    parameter real level_0 = 0.9;
    parameter real level_1 = 0.0;
    parameter real g1_0 = 1.7 from (0:inf);
    parameter real tau = 10e-6 from (0:inf);
    parameter real i_floor = 1e-16 from (0:inf);

    real x;

    analog begin
        x = ln((max(V(stim_rep), 0.0) + i_floor) / 1e-9);
        I(ref) <+ `STATE_C * (V(out_rep) - level_0 - level_1 * x) / (g1_0 * tau);
        I(ref) <+ ddt(`STATE_C * V(ref));
    end
endmodule

// DIFFERENCER
// While rst is high, mem tracks in and diff sits at vref + offset. Once rst falls, mem holds
// and diff = vref + offset + pedestal - gain (in - mem), reached with the amplifier's time constant.
module differencer_va(in, rst, vref, vdd, diff);
    inout in, rst, vref, vdd, diff;
    electrical in, rst, vref, vdd, diff, mem;

    parameter real gain = 12.0;
    parameter real offset = 0.0;
    parameter real pedestal = 0.0;
    parameter real tau = 1e-6 from (0:inf);
    parameter real tau_reset = 20e-9 from (0:inf);
    parameter real rst_width = 0.05 from (0:inf);   // width of the smooth reset threshold at vdd/2
    parameter real tau_hold = 1e3 from (0:inf);     // mem's drift towards in while held, only to keep it defined at DC

    real closed, target;

    analog begin
        closed = 0.5 * (1.0 + tanh((V(rst) - 0.5 * V(vdd)) / rst_width));
        I(mem) <+ `STATE_C * (closed / tau_reset + 1.0 / tau_hold) * (V(mem) - V(in));
        I(mem) <+ ddt(`STATE_C * V(mem));
        target = V(vref) + offset + (1.0 - closed) * (pedestal - gain * (V(in) - V(mem)));
        I(diff) <+ `STATE_C * (V(diff) - target) / tau;
        I(diff) <+ ddt(`STATE_C * V(diff));
    end
endmodule

// COMPARATOR
// out = vdd when inp - inn exceeds offset, as a tanh of width v_width, held low while rst is high
module comparator_va(inp, inn, rst, vdd, out);
    inout inp, inn, rst, vdd, out;
    electrical inp, inn, rst, vdd, out;

    parameter real offset = 0.0;
    parameter real v_width = 1e-3 from (0:inf);
    parameter real tau = 100e-9 from (0:inf);
    parameter real rst_width = 0.05 from (0:inf);

    real open, target;

    analog begin
        open = 0.5 * (1.0 - tanh((V(rst) - 0.5 * V(vdd)) / rst_width));
        target = V(vdd) * open * 0.5 * (1.0 + tanh((V(inp) - V(inn) - offset) / v_width));
        I(out) <+ `STATE_C * (V(out) - target) / tau;
        I(out) <+ ddt(`STATE_C * V(out));
    end
endmodule
