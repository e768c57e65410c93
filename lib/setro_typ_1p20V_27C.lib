/* SETRO standard cells for IHP SG13G2, setro_typ_1p20V_27C.
   Written by `tclsh setro.tcl char`: ngspice, PSP103 cornerMOSlv.lib, one run per corner.
   Units as the kit's Liberty: time ns, capacitance pF, leakage pW; internal power
   tables are energy per transition in pF*V^2 (pJ): supply energy less leakage and
   less what the supply gave the external load (C*V^2 on the output rise).
   Layouts:
     setro_dly2_1: cells/setro_dly2_1/setro_dly2_1.mag sha256 9d430e8796cc3bd283b82c07de81b9ba39573a3bd4a6badd0653d85e09cf1ff4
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
    /* layout cells/setro_dly2_1/setro_dly2_1.mag sha256 9d430e8796cc3bd283b82c07de81b9ba39573a3bd4a6badd0653d85e09cf1ff4 */
    area : 14.5152;
    cell_leakage_power : 163.555;
    leakage_power () {
      value : 174.66;
      when : "!A";
    }
    leakage_power () {
      value : 152.45;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00220186;
      rise_capacitance : 0.00220099;
      rise_capacitance_range (0.00219899, 0.00220223);
      fall_capacitance : 0.00220274;
      fall_capacitance_range (0.0022021, 0.00220396);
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
            "0.220316, 0.31173, 0.46397, 0.885352", \
            "0.253023, 0.344433, 0.496671, 0.918055", \
            "0.325277, 0.416687, 0.56894, 0.99033", \
            "0.472865, 0.564334, 0.716623, 1.13805" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0280172, 0.140031, 0.357995, 0.967994", \
            "0.0279439, 0.140006, 0.357988, 0.967992", \
            "0.0280478, 0.140033, 0.357991, 0.967992", \
            "0.0283155, 0.140091, 0.358007, 0.96799" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.232692, 0.319887, 0.447412, 0.795729", \
            "0.265537, 0.352737, 0.480265, 0.828582", \
            "0.341249, 0.428414, 0.555945, 0.904268", \
            "0.485808, 0.572998, 0.700568, 1.04891" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0323203, 0.119332, 0.285107, 0.756771", \
            "0.0323466, 0.119369, 0.285103, 0.75677", \
            "0.0323318, 0.119349, 0.285107, 0.756769", \
            "0.0325927, 0.119478, 0.285128, 0.75677" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0115407, 0.0119849, 0.0120932, 0.0121197", \
            "0.0112506, 0.0116945, 0.0118023, 0.0118293", \
            "0.0111809, 0.0116206, 0.0117305, 0.0117597", \
            "0.0121154, 0.0125337, 0.0126525, 0.0126897" \
          );
        }
        fall_power (POWER_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0144635, 0.0149522, 0.0150494, 0.0150778", \
            "0.0142049, 0.0146938, 0.0147911, 0.0148197", \
            "0.0141357, 0.0146162, 0.0147161, 0.014747", \
            "0.0150867, 0.015544, 0.0156546, 0.015693" \
          );
        }
      }
    }
  }
}
