`include "disciplines.vams"

module moolat(OUT, VDD, VSS, RANGE, PD, D7, D6, D5, D4, D3, D2, D1, D0);
    inout OUT, VSS;
    input VDD, RANGE, PD, D7, D6, D5, D4, D3, D2, D1, D0;
    electrical OUT, VDD, VSS, RANGE, PD, D7, D6, D5, D4, D3, D2, D1, D0;
    electrical held;

    // output voltage of the block runs, lag, width of a logic step
    parameter real vout0 = 0.6;
    parameter real tau = 100e-9 from (0:inf);
    parameter real width = 10e-3 from (0:inf);

    // group currents at vout0 and output conductances, each range; nominal defaults
    parameter real i_high_t1 = 2e-06;
    parameter real i_high_t2 = 2e-06;
    parameter real i_high_t3 = 2e-06;
    parameter real i_high_t4 = 2e-06;
    parameter real i_high_t5 = 2e-06;
    parameter real i_high_t6 = 2e-06;
    parameter real i_high_t7 = 2e-06;
    parameter real i_high_t8 = 2e-06;
    parameter real i_high_t9 = 2e-06;
    parameter real i_high_t10 = 2e-06;
    parameter real i_high_t11 = 2e-06;
    parameter real i_high_t12 = 2e-06;
    parameter real i_high_t13 = 2e-06;
    parameter real i_high_t14 = 2e-06;
    parameter real i_high_t15 = 2e-06;
    parameter real i_high_b3 = 1e-06;
    parameter real i_high_b2 = 5e-07;
    parameter real i_high_b1 = 2.5e-07;
    parameter real i_high_b0 = 1.25e-07;
    parameter real g_high_t1 = 4.57143e-09;
    parameter real g_high_t2 = 4.57143e-09;
    parameter real g_high_t3 = 4.57143e-09;
    parameter real g_high_t4 = 4.57143e-09;
    parameter real g_high_t5 = 4.57143e-09;
    parameter real g_high_t6 = 4.57143e-09;
    parameter real g_high_t7 = 4.57143e-09;
    parameter real g_high_t8 = 4.57143e-09;
    parameter real g_high_t9 = 4.57143e-09;
    parameter real g_high_t10 = 4.57143e-09;
    parameter real g_high_t11 = 4.57143e-09;
    parameter real g_high_t12 = 4.57143e-09;
    parameter real g_high_t13 = 4.57143e-09;
    parameter real g_high_t14 = 4.57143e-09;
    parameter real g_high_t15 = 4.57143e-09;
    parameter real g_high_b3 = 2.28571e-09;
    parameter real g_high_b2 = 1.14286e-09;
    parameter real g_high_b1 = 5.71429e-10;
    parameter real g_high_b0 = 2.85714e-10;
    parameter real i_low_t1 = 5e-07;
    parameter real i_low_t2 = 5e-07;
    parameter real i_low_t3 = 5e-07;
    parameter real i_low_t4 = 5e-07;
    parameter real i_low_t5 = 5e-07;
    parameter real i_low_t6 = 5e-07;
    parameter real i_low_t7 = 5e-07;
    parameter real i_low_t8 = 5e-07;
    parameter real i_low_t9 = 5e-07;
    parameter real i_low_t10 = 5e-07;
    parameter real i_low_t11 = 5e-07;
    parameter real i_low_t12 = 5e-07;
    parameter real i_low_t13 = 5e-07;
    parameter real i_low_t14 = 5e-07;
    parameter real i_low_t15 = 5e-07;
    parameter real i_low_b3 = 2.5e-07;
    parameter real i_low_b2 = 1.25e-07;
    parameter real i_low_b1 = 6.25e-08;
    parameter real i_low_b0 = 3.125e-08;
    parameter real g_low_t1 = 1.14286e-09;
    parameter real g_low_t2 = 1.14286e-09;
    parameter real g_low_t3 = 1.14286e-09;
    parameter real g_low_t4 = 1.14286e-09;
    parameter real g_low_t5 = 1.14286e-09;
    parameter real g_low_t6 = 1.14286e-09;
    parameter real g_low_t7 = 1.14286e-09;
    parameter real g_low_t8 = 1.14286e-09;
    parameter real g_low_t9 = 1.14286e-09;
    parameter real g_low_t10 = 1.14286e-09;
    parameter real g_low_t11 = 1.14286e-09;
    parameter real g_low_t12 = 1.14286e-09;
    parameter real g_low_t13 = 1.14286e-09;
    parameter real g_low_t14 = 1.14286e-09;
    parameter real g_low_t15 = 1.14286e-09;
    parameter real g_low_b3 = 5.71429e-10;
    parameter real g_low_b2 = 2.85714e-10;
    parameter real g_low_b1 = 1.42857e-10;
    parameter real g_low_b0 = 7.14286e-11;

    real high, awake, d7, d6, d5, d4, d3, d2, d1, d0, msb, vout, current, conductance;

    // a logic input: 0 or 1, a smooth step at VDD/2
    `define bit(v) (0.5 * (1 + tanh(((v) - V(VDD, VSS) / 2) / width)))
    // thermometer step k: 1 once msb >= k
    `define step(k) (0.5 * (1 + tanh((msb - (k) + 0.5) / 0.02)))
    // a group on: its current and conductance in the range chosen
    `define group(b, ih, il, gh, gl) current = current + (b) * (high * ih + (1 - high) * il); \
        conductance = conductance + (b) * (high * gh + (1 - high) * gl)

    analog begin
        high = `bit(V(RANGE, VSS));
        awake = 1 - `bit(V(PD, VSS));
        d7 = `bit(V(D7, VSS));
        d6 = `bit(V(D6, VSS));
        d5 = `bit(V(D5, VSS));
        d4 = `bit(V(D4, VSS));
        d3 = `bit(V(D3, VSS));
        d2 = `bit(V(D2, VSS));
        d1 = `bit(V(D1, VSS));
        d0 = `bit(V(D0, VSS));
        msb = 8 * d7 + 4 * d6 + 2 * d5 + d4;
        vout = V(OUT, VSS);
        current = 0;
        conductance = 0;
        `group(`step(1), i_high_t1, i_low_t1, g_high_t1, g_low_t1);
        `group(`step(2), i_high_t2, i_low_t2, g_high_t2, g_low_t2);
        `group(`step(3), i_high_t3, i_low_t3, g_high_t3, g_low_t3);
        `group(`step(4), i_high_t4, i_low_t4, g_high_t4, g_low_t4);
        `group(`step(5), i_high_t5, i_low_t5, g_high_t5, g_low_t5);
        `group(`step(6), i_high_t6, i_low_t6, g_high_t6, g_low_t6);
        `group(`step(7), i_high_t7, i_low_t7, g_high_t7, g_low_t7);
        `group(`step(8), i_high_t8, i_low_t8, g_high_t8, g_low_t8);
        `group(`step(9), i_high_t9, i_low_t9, g_high_t9, g_low_t9);
        `group(`step(10), i_high_t10, i_low_t10, g_high_t10, g_low_t10);
        `group(`step(11), i_high_t11, i_low_t11, g_high_t11, g_low_t11);
        `group(`step(12), i_high_t12, i_low_t12, g_high_t12, g_low_t12);
        `group(`step(13), i_high_t13, i_low_t13, g_high_t13, g_low_t13);
        `group(`step(14), i_high_t14, i_low_t14, g_high_t14, g_low_t14);
        `group(`step(15), i_high_t15, i_low_t15, g_high_t15, g_low_t15);
        `group(d3, i_high_b3, i_low_b3, g_high_b3, g_low_b3);
        `group(d2, i_high_b2, i_low_b2, g_high_b2, g_low_b2);
        `group(d1, i_high_b1, i_low_b1, g_high_b1, g_low_b1);
        `group(d0, i_high_b0, i_low_b0, g_high_b0, g_low_b0);
        // BT, the twentieth group, is always dumped

        // first-order lag of the group currents, in uA on node held; power-down stops every group
        I(held) <+ V(held) - 1e6 * awake * current;
        I(held) <+ tau * ddt(V(held));
        I(OUT, VSS) <+ 1e-6 * V(held) + awake * conductance * (vout - vout0);
    end
endmodule
