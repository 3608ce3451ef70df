// Envelope model of the jiaseg driver, power stage and L-match at 2.45 GHz.

`include "disciplines.vams"

module jiaseg_pa(ain, aout, phase, vsup, vss);
    inout ain, aout, phase, vsup, vss;
    electrical ain, aout, phase, vsup, vss;

    // SETTING
    (*type="instance"*) parameter integer segments = 4 from [1:4] exclude 3;

    // DRIVER AM-AM, source peak to gate-bus peak, one set per setting
    parameter real g_driver_1 = 1.0 from (0:inf);
    parameter real sat_driver_1 = 1.0 from (0:inf);
    parameter real p_driver_1 = 1.0 from (0:inf);
    parameter real e_driver_1 = 0.0;
    parameter real g_driver_2 = 1.0 from (0:inf);
    parameter real sat_driver_2 = 1.0 from (0:inf);
    parameter real p_driver_2 = 1.0 from (0:inf);
    parameter real e_driver_2 = 0.0;
    parameter real g_driver_4 = 1.0 from (0:inf);
    parameter real sat_driver_4 = 1.0 from (0:inf);
    parameter real p_driver_4 = 1.0 from (0:inf);
    parameter real e_driver_4 = 0.0;

    // STAGE AM-AM, gate-bus peak to output peak
    parameter real g_stage_1 = 1.0 from (0:inf);
    parameter real sat_stage_1 = 1.0 from (0:inf);
    parameter real p_stage_1 = 1.0 from (0:inf);
    parameter real e_stage_1 = 0.0;
    parameter real g_stage_2 = 1.0 from (0:inf);
    parameter real sat_stage_2 = 1.0 from (0:inf);
    parameter real p_stage_2 = 1.0 from (0:inf);
    parameter real e_stage_2 = 0.0;
    parameter real g_stage_4 = 1.0 from (0:inf);
    parameter real sat_stage_4 = 1.0 from (0:inf);
    parameter real p_stage_4 = 1.0 from (0:inf);
    parameter real e_stage_4 = 0.0;

    // AM-PM, degrees, polynomial in the input amplitude squared
    parameter real phi0_1 = 0.0;
    parameter real phi1_1 = 0.0;
    parameter real phi2_1 = 0.0;
    parameter real phi0_2 = 0.0;
    parameter real phi1_2 = 0.0;
    parameter real phi2_2 = 0.0;
    parameter real phi0_4 = 0.0;
    parameter real phi1_4 = 0.0;
    parameter real phi2_4 = 0.0;

    // SUPPLY CURRENT, polynomial in the output amplitude
    parameter real i0_1 = 0.0;
    parameter real k1_1 = 0.0;
    parameter real k2_1 = 0.0;
    parameter real i0_2 = 0.0;
    parameter real k1_2 = 0.0;
    parameter real k2_2 = 0.0;
    parameter real i0_4 = 0.0;
    parameter real k1_4 = 0.0;
    parameter real k2_4 = 0.0;

    real g_driver, sat_driver, p_driver, e_driver, g_stage, sat_stage, p_stage, e_stage;
    real phi0, phi1, phi2, i0, k1, k2;
    real a_in, x_bus, a_bus, x_out, a_out;

    analog begin
        case (segments)
            1: begin
                g_driver = g_driver_1; sat_driver = sat_driver_1; p_driver = p_driver_1; e_driver = e_driver_1;
                g_stage = g_stage_1; sat_stage = sat_stage_1; p_stage = p_stage_1; e_stage = e_stage_1;
                phi0 = phi0_1; phi1 = phi1_1; phi2 = phi2_1;
                i0 = i0_1; k1 = k1_1; k2 = k2_1;
            end
            2: begin
                g_driver = g_driver_2; sat_driver = sat_driver_2; p_driver = p_driver_2; e_driver = e_driver_2;
                g_stage = g_stage_2; sat_stage = sat_stage_2; p_stage = p_stage_2; e_stage = e_stage_2;
                phi0 = phi0_2; phi1 = phi1_2; phi2 = phi2_2;
                i0 = i0_2; k1 = k1_2; k2 = k2_2;
            end
            default: begin
                g_driver = g_driver_4; sat_driver = sat_driver_4; p_driver = p_driver_4; e_driver = e_driver_4;
                g_stage = g_stage_4; sat_stage = sat_stage_4; p_stage = p_stage_4; e_stage = e_stage_4;
                phi0 = phi0_4; phi1 = phi1_4; phi2 = phi2_4;
                i0 = i0_4; k1 = k1_4; k2 = k2_4;
            end
        endcase

        // Rapp compression of an expanding gain, driver then stage
        a_in = max(V(ain, vss), 1e-9);
        x_bus = g_driver * a_in * (1.0 + e_driver * pow(a_in, 2));
        a_bus = x_bus / pow(1.0 + pow(x_bus / sat_driver, 2.0 * p_driver), 1.0 / (2.0 * p_driver));
        x_out = g_stage * a_bus * (1.0 + e_stage * pow(a_bus, 2));
        a_out = x_out / pow(1.0 + pow(x_out / sat_stage, 2.0 * p_stage), 1.0 / (2.0 * p_stage));

        V(aout, vss) <+ a_out;
        V(phase, vss) <+ phi0 + phi1 * pow(a_in, 2) + phi2 * pow(a_in, 4);
        I(vsup, vss) <+ i0 + k1 * a_out + k2 * pow(a_out, 2);
    end
endmodule
