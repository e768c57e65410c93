/* SETRO standard cells for IHP SG13G2, setro_typ_1p20V_27C.
   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner.
   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power
   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and
   less what the supply gave the external load (C*V^2 on the output rise).
   Layouts:
     setro_dly2_1: cells/setro_dly2_1/setro_dly2_1.mag sha256 2255833bafcd8c7dd3410815d4e33131925280e5ebc4241ee2615072c1b55dad
*/
library (setro_typ_1p20V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (setro_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : setro_typ_1p20V_27C;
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
    /* ngspice mos_tt 1.20 V 27 C on setro_dly2_1.pex.spice (Magic ext2spice parasitic netlist, cthresh 0 rthresh 0) */
    /* layout cells/setro_dly2_1/setro_dly2_1.mag sha256 2255833bafcd8c7dd3410815d4e33131925280e5ebc4241ee2615072c1b55dad */
    area : 12.7008;
    cell_leakage_power : 170.551;
    leakage_power () {
      value : 182.34;
      when : "!A";
    }
    leakage_power () {
      value : 158.761;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00224205;
      rise_capacitance : 0.0022412;
      rise_capacitance_range (0.00223911, 0.00224249);
      fall_capacitance : 0.0022429;
      fall_capacitance_range (0.00224243, 0.00224385);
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
            "0.235362, 0.328001, 0.480394, 0.901785", \
            "0.267918, 0.36056, 0.512941, 0.934334", \
            "0.340304, 0.432945, 0.585333, 1.00673", \
            "0.48913, 0.58183, 0.734241, 1.15568" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0286888, 0.140224, 0.357842, 0.967749", \
            "0.0285621, 0.140229, 0.357837, 0.967746", \
            "0.0287089, 0.140212, 0.357844, 0.967749", \
            "0.0288617, 0.14031, 0.357854, 0.967748" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.236892, 0.324152, 0.451624, 0.799883", \
            "0.269702, 0.356958, 0.48443, 0.83269", \
            "0.34589, 0.433117, 0.560594, 0.908861", \
            "0.492486, 0.579754, 0.707276, 1.05556" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0314148, 0.118497, 0.284212, 0.755866", \
            "0.0314153, 0.118512, 0.284224, 0.755862", \
            "0.0314446, 0.118509, 0.284225, 0.755861", \
            "0.0317236, 0.118627, 0.284248, 0.755864" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0119785, 0.0124235, 0.0125431, 0.012572", \
            "0.0116779, 0.0121226, 0.0122419, 0.0122708", \
            "0.0115942, 0.0120339, 0.0121544, 0.0121856", \
            "0.0125113, 0.0129319, 0.013059, 0.0130988" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0150997, 0.0156045, 0.0157013, 0.0157265", \
            "0.0148361, 0.0153404, 0.0154371, 0.0154625", \
            "0.0147509, 0.0152467, 0.0153462, 0.0153739", \
            "0.0156774, 0.0161482, 0.0162592, 0.0162953" \
          );
        }
      }
    }
  }
}
