/* SETRO standard cells for IHP SG13G2, setro_slow_1p08V_125C.
   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner.
   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power
   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and
   less what the supply gave the external load (C*V^2 on the output rise).
   Layouts:
     setro_dly2_1: cells/setro_dly2_1/setro_dly2_1.mag sha256 2255833bafcd8c7dd3410815d4e33131925280e5ebc4241ee2615072c1b55dad
*/
library (setro_slow_1p08V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.18;
  default_max_transition : 1.263;
  default_output_pin_cap : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (setro_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : setro_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  power_lut_template (POWER_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  cell ("setro_dly2_1") {
    /* ngspice mos_ss 1.08 V 125 C on setro_dly2_1.pex.spice (Magic ext2spice parasitic netlist, cthresh 0 rthresh 0) */
    /* layout cells/setro_dly2_1/setro_dly2_1.mag sha256 2255833bafcd8c7dd3410815d4e33131925280e5ebc4241ee2615072c1b55dad */
    area : 12.7008;
    cell_leakage_power : 826.268;
    leakage_power () {
      value : 887.387;
      when : "!A";
    }
    leakage_power () {
      value : 765.149;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00216629;
      rise_capacitance : 0.00216593;
      rise_capacitance_range (0.00216477, 0.00216645);
      fall_capacitance : 0.00216666;
      fall_capacitance_range (0.00216626, 0.00216739);
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.374665, 0.520805, 0.758944, 1.41739", \
            "0.409047, 0.55518, 0.793321, 1.45177", \
            "0.504571, 0.650696, 0.888834, 1.54729", \
            "0.731037, 0.877199, 1.11536, 1.77386" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0460857, 0.21848, 0.553945, 1.49488", \
            "0.0461272, 0.218474, 0.553941, 1.49488", \
            "0.0460841, 0.218473, 0.553943, 1.49488", \
            "0.0463246, 0.218529, 0.553956, 1.49488" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.375332, 0.517115, 0.730134, 1.31483", \
            "0.409425, 0.551202, 0.764223, 1.34892", \
            "0.506605, 0.648353, 0.861373, 1.44607", \
            "0.726703, 0.868416, 1.08148, 1.66622" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0495962, 0.194373, 0.471851, 1.25833", \
            "0.0495474, 0.194375, 0.471854, 1.25832", \
            "0.0495805, 0.19437, 0.47185, 1.25832", \
            "0.0498223, 0.194456, 0.471863, 1.25833" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00953431, 0.00988689, 0.00997365, 0.00999023", \
            "0.00934588, 0.00969767, 0.00978431, 0.00980123", \
            "0.00916311, 0.00951372, 0.00960026, 0.0096178", \
            "0.0093246, 0.0096645, 0.00975428, 0.00977743" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0120015, 0.0124038, 0.0124758, 0.0124913", \
            "0.0118255, 0.0122274, 0.0122995, 0.012315", \
            "0.0116476, 0.012047, 0.0121196, 0.0121361", \
            "0.0117885, 0.0121724, 0.0122518, 0.0122747" \
          );
        }
      }
    }
  }
}
