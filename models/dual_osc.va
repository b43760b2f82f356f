`include "disciplines.vams"

module dual_osc(vdd, vss, ibias, ta, tm, tb, en, short1, short2, tail3, tail2, tail1, tail0,
                cap1_4, cap1_3, cap1_2, cap1_1, cap1_0, cap2_4, cap2_3, cap2_2, cap2_1, cap2_0);
    inout vdd, vss, ibias, ta, tm, tb;
    input en, short1, short2, tail3, tail2, tail1, tail0;
    input cap1_4, cap1_3, cap1_2, cap1_1, cap1_0, cap2_4, cap2_3, cap2_2, cap2_1, cap2_0;
    electrical vdd, vss, ibias, ta, tm, tb, en, short1, short2, tail3, tail2, tail1, tail0;
    electrical cap1_4, cap1_3, cap1_2, cap1_1, cap1_0, cap2_4, cap2_3, cap2_2, cap2_1, cap2_0;
    electrical bank1, bank2;

    // Tables of one condition, written by zarso views
    `include "dual_osc_tables.va"

    // Logic edges are smoothed over a tenth of a volt, so that the 1 ns input ramps take a few time steps.
    parameter real logic_width = 0.1 from (0:inf);

    // The tank network floats on its inductors, so 1 Mohm from TA and TB to half the supply sets its common
    // mode. It loads the tank with 2 Mohm, under 0.1% of its parallel resistance.
    parameter real common_resistance = 1e6 from (0:inf);

    integer tail_code, cap1_code, cap2_code;
    real threshold, enable, closed1, closed2, swing;
    real k1, k3, supply, capacitance1, loss1, capacitance2, loss2;

    analog begin
        // CODES
        threshold = V(vdd, vss) / 2;
        tail_code = (V(tail3, vss) > threshold ? 8 : 0) + (V(tail2, vss) > threshold ? 4 : 0)
                  + (V(tail1, vss) > threshold ? 2 : 0) + (V(tail0, vss) > threshold ? 1 : 0);
        cap1_code = (V(cap1_4, vss) > threshold ? 16 : 0) + (V(cap1_3, vss) > threshold ? 8 : 0)
                  + (V(cap1_2, vss) > threshold ? 4 : 0) + (V(cap1_1, vss) > threshold ? 2 : 0)
                  + (V(cap1_0, vss) > threshold ? 1 : 0);
        cap2_code = (V(cap2_4, vss) > threshold ? 16 : 0) + (V(cap2_3, vss) > threshold ? 8 : 0)
                  + (V(cap2_2, vss) > threshold ? 4 : 0) + (V(cap2_1, vss) > threshold ? 2 : 0)
                  + (V(cap2_0, vss) > threshold ? 1 : 0);

        // TABLE ROWS
        if (!tail_row(tail_code, k1, k3, supply))
            $fatal(1, "dual_osc: tail code %d is not in the table of %s", tail_code, `DUAL_OSC_CONDITION);
        if (!bank1_row(cap1_code, capacitance1, loss1))
            $fatal(1, "dual_osc: cap1 code %d is not in the table of %s", cap1_code, `DUAL_OSC_CONDITION);
        if (!bank2_row(cap2_code, capacitance2, loss2))
            $fatal(1, "dual_osc: cap2 code %d is not in the table of %s", cap2_code, `DUAL_OSC_CONDITION);

        // CONTROL INPUTS
        enable = 0.5 * (1 + tanh((V(en, vss) - threshold) / logic_width));
        closed1 = 0.5 * (1 + tanh((V(short1, vss) - threshold) / logic_width));
        closed2 = 0.5 * (1 + tanh((V(short2, vss) - threshold) / logic_width));

        // PAIR
        swing = V(ta, tb);
        I(ta, tb) <+ -enable * (k1 * swing + k3 * swing * swing * swing);
        I(ta, tb) <+ ddt(pair_capacitance * V(ta, tb));

        // TANK CAPACITANCES
        I(ta, bank1) <+ V(ta, bank1) / loss1;
        I(bank1, tm) <+ ddt(capacitance1 * V(bank1, tm));
        I(tm, bank2) <+ V(tm, bank2) / loss2;
        I(bank2, tb) <+ ddt(capacitance2 * V(bank2, tb));

        // SHORTING SWITCHES
        I(ta, tm) <+ closed1 * V(ta, tm) / switch1_resistance;
        I(tm, tb) <+ closed2 * V(tm, tb) / switch2_resistance;

        // SUPPLY, REFERENCE AND COMMON MODE
        I(vdd, vss) <+ enable * supply;
        I(ibias, vss) <+ V(ibias, vss) / reference_resistance;
        I(ta, vss) <+ (V(ta, vss) - threshold) / common_resistance;
        I(tb, vss) <+ (V(tb, vss) - threshold) / common_resistance;
    end
endmodule
