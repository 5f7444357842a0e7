// dit_twogain_lna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lna(RFIN, RFOUT, HG);
    inout RFIN, RFOUT;
    input HG;
    electrical RFIN, RFOUT, HG;
    electrical coil_end, control, tank;
    branch (tank) tank_coil;

    // Pad node
    parameter real esd_capacitance = 0.28e-12 from [0:inf);          // ESD array and core wiring at RFIN
    parameter real esd_conductance = 0.37e-3 from [0:inf);           // loss of the ESD array

    // Stage-1 input, series RLC
    parameter real input_resistance = 42.0 from (0:inf);             // Lb loss, base resistance and gm Le / C
    parameter real input_inductance = 9.8e-9 from (0:inf);           // Lb and Le
    parameter real input_capacitance = 0.46e-12 from (0:inf);        // DC block in series with base-emitter C

    // Stage 1
    parameter real stage1_transconductance = 29e-3 from (0:inf);     // A/V, on the input_capacitance voltage
    parameter real stage1_cubic_transconductance = 0.3 from [0:inf); // A/V^3, where the junction expands
    parameter real stage1_current_limit = 7.9e-3 from (0:inf);       // A, tanh limit of the signal current

    // L1 tank with stage 2, the attenuator and stage 1's output across it, high gain
    parameter real tank_resistance_hg = 590.0 from (0:inf);          // parallel loss
    parameter real tank_inductance_hg = 3.4e-9 from (0:inf);         // coil branch
    parameter real tank_coil_resistance_hg = 13.0 from (0:inf);      // series loss of the coil branch
    parameter real tank_capacitance_hg = 1.25e-12 from (0:inf);      // cascode, tank and stage-2 input

    // The same tank in low gain, loaded by the attenuator
    parameter real tank_resistance_lg = 92.0 from (0:inf);           // parallel loss
    parameter real tank_inductance_lg = 4.4e-9 from (0:inf);         // coil branch
    parameter real tank_coil_resistance_lg = 8.5 from (0:inf);       // series loss of the coil branch
    parameter real tank_capacitance_lg = 1.5e-12 from (0:inf);       // with the switches' capacitance

    // Stage 2, high gain
    parameter real stage2_transconductance = 23e-3 from (0:inf);     // A/V, degenerated, on the tank voltage
    parameter real stage2_cubic_transconductance = 0.0 from [0:inf); // A/V^3, where the junction expands
    parameter real stage2_current_limit = 4.7e-3 from (0:inf);       // A, tanh limit of the signal current
    parameter real output_resistance_hg = 108.0 from (0:inf);        // RL through the output DC block
    parameter real output_capacitance_hg = 0.29e-12;                 // shunt at RFOUT

    // Attenuator path, low gain
    parameter real bypass_gain = 0.44 from (0:1];                    // open-circuit RFOUT volts per tank volt
    parameter real output_resistance_lg = 59.0 from (0:inf);         // attenuator and stage 2 off at RFOUT
    parameter real output_capacitance_lg = 0.9e-12;                  // shunt at RFOUT

    // Mode control
    parameter real mode_threshold = 0.5;                             // V(HG) above it selects high gain

    // Signal current of a stage, i = I tanh((gm v + g3 v^3 / sqrt(1 + (g3 v^2 / gm)^2)) / I).
    // The third-order term levels off at gm v, so the drive into the tanh stays below 2 gm v
    // and the current is monotonic and bounded at any amplitude.
    analog function real stage_current;
        input control, transconductance, cubic, limit;
        real control, transconductance, cubic, limit;
        real level, expansion;
        begin
            level = cubic*control*control/transconductance;
            expansion = cubic*control*control*control/sqrt(1 + level*level);
            stage_current = limit*tanh((transconductance*control + expansion)/limit);
        end
    endfunction

    real high_gain;
    real tank_resistance, tank_inductance, tank_coil_resistance, tank_capacitance;
    real control_voltage, tank_voltage, stage1_current, stage2_current, bypass_voltage;

    analog begin
        // select the mode
        high_gain = V(HG) > mode_threshold;
        if (high_gain) begin
            tank_resistance = tank_resistance_hg;
            tank_inductance = tank_inductance_hg;
            tank_coil_resistance = tank_coil_resistance_hg;
            tank_capacitance = tank_capacitance_hg;
        end else begin
            tank_resistance = tank_resistance_lg;
            tank_inductance = tank_inductance_lg;
            tank_coil_resistance = tank_coil_resistance_lg;
            tank_capacitance = tank_capacitance_lg;
        end

        // pad node
        I(RFIN) <+ esd_conductance*V(RFIN) + esd_capacitance*ddt(V(RFIN));

        // series RLC into stage 1
        I(RFIN, coil_end) <+ V(RFIN, coil_end)/input_resistance;
        V(coil_end, control) <+ input_inductance*ddt(I(coil_end, control));
        I(control) <+ input_capacitance*ddt(V(control));

        // stage 1 into the L1 tank
        control_voltage = V(control);
        stage1_current = stage_current(control_voltage, stage1_transconductance,
                                       stage1_cubic_transconductance, stage1_current_limit);
        I(tank) <+ stage1_current + V(tank)/tank_resistance + tank_capacitance*ddt(V(tank));
        V(tank_coil) <+ tank_coil_resistance*I(tank_coil) + tank_inductance*ddt(I(tank_coil));

        // output, stage 2 in high gain and the attenuator in low gain
        // The mode weights the two branches, because ddt() may not sit in a branch of a
        // conditional that depends on a voltage.
        tank_voltage = V(tank);
        stage2_current = stage_current(tank_voltage, stage2_transconductance,
                                       stage2_cubic_transconductance, stage2_current_limit);
        bypass_voltage = V(RFOUT) - bypass_gain*tank_voltage;
        I(RFOUT) <+ high_gain*(stage2_current + V(RFOUT)/output_resistance_hg
                               + output_capacitance_hg*ddt(V(RFOUT)))
                    + (1 - high_gain)*(bypass_voltage/output_resistance_lg
                                       + output_capacitance_lg*ddt(bypass_voltage));
    end
endmodule
