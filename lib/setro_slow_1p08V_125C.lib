/* SETRO standard cells for IHP SG13G2, setro_slow_1p08V_125C.
   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner.
   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power
   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and
   less what the supply gave the external load (C*V^2 on the output rise).
   Layouts:
     setro_dly2_1: cells/setro_dly2_1/setro_dly2_1.mag sha256 9d430e8796cc3bd283b82c07de81b9ba39573a3bd4a6badd0653d85e09cf1ff4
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
    /* layout cells/setro_dly2_1/setro_dly2_1.mag sha256 9d430e8796cc3bd283b82c07de81b9ba39573a3bd4a6badd0653d85e09cf1ff4 */
    area : 14.5152;
    cell_leakage_power : 793.831;
    leakage_power () {
      value : 864.332;
      when : "!A";
    }
    leakage_power () {
      value : 723.331;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00212612;
      rise_capacitance : 0.00212575;
      rise_capacitance_range (0.00212467, 0.00212624);
      fall_capacitance : 0.00212649;
      fall_capacitance_range (0.00212608, 0.00212731);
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
            "0.351219, 0.495167, 0.733075, 1.39151", \
            "0.38573, 0.529673, 0.76758, 1.42601", \
            "0.481487, 0.625416, 0.863323, 1.52176", \
            "0.707142, 0.851103, 1.08904, 1.74753" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0450694, 0.218121, 0.5542, 1.49528", \
            "0.0450212, 0.218114, 0.554202, 1.49528", \
            "0.0451451, 0.218116, 0.554204, 1.49528", \
            "0.0453501, 0.218181, 0.554214, 1.49528" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.3685, 0.510065, 0.723166, 1.30795", \
            "0.402657, 0.544219, 0.757319, 1.3421", \
            "0.499783, 0.64132, 0.854423, 1.43921", \
            "0.718109, 0.859592, 1.07273, 1.65755" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0510449, 0.195805, 0.473385, 1.25989", \
            "0.0510713, 0.195807, 0.473386, 1.25989", \
            "0.0511106, 0.195815, 0.473384, 1.25989", \
            "0.0512878, 0.195874, 0.47339, 1.2599" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.00921174, 0.00956007, 0.00963786, 0.00965369", \
            "0.00902826, 0.00937614, 0.00945382, 0.00947008", \
            "0.0088546, 0.00920061, 0.00927862, 0.00929529", \
            "0.00902853, 0.00936336, 0.00944601, 0.00946787" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0115208, 0.0119096, 0.0119816, 0.0119999", \
            "0.0113484, 0.011737, 0.0118091, 0.0118274", \
            "0.0111797, 0.0115655, 0.0116382, 0.0116576", \
            "0.0113391, 0.0117107, 0.01179, 0.011815" \
          );
        }
      }
    }
  }
}
