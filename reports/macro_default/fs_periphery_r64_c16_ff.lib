/* fs_periphery_r64_c16: fast-strobe read periphery, 16 sense amps, replica column for 64 rows.
   Characterized by fast_strobe.views.liberty with ngspice on the schematics at ff
   (ff, 125 C, 1.98 V); sense-amp input difference 100 mV
   around 1.92 V. Trim code 0. Internal power of SAE->Q is the energy per comparison
   (both Q and QB switch), on Q only. */
library (fs_periphery_r64_c16_ff) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 1.0 ;
  nom_process : 1.0 ;
  nom_temperature : 125 ;
  nom_voltage : 1.98 ;
  voltage_map (VDD, 1.98) ;
  voltage_map (VSS, 0.0) ;
  operating_conditions (ff_125C_1p98V) {
    process : 1.0 ;
    temperature : 125 ;
    voltage : 1.98 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : ff_125C_1p98V ;
  lu_table_template (sae_q_tmpl) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0200, 0.1000, 0.4000") ;
    index_2 ("0.0020, 0.0100, 0.0400") ;
  }
  lu_table_template (wle_rsae_tmpl) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0200, 0.1000, 0.4000") ;
    index_2 ("0.0050, 0.0200, 0.0800") ;
  }
  power_lut_template (sae_q_ptmpl) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0200, 0.1000, 0.4000") ;
    index_2 ("0.0020, 0.0100, 0.0400") ;
  }
  type (bus_16) {
    base_type : array ;
    data_type : bit ;
    bit_width : 16 ;
    bit_from : 15 ;
    bit_to : 0 ;
    downto : true ;
  }
  type (bus_64) {
    base_type : array ;
    data_type : bit ;
    bit_width : 64 ;
    bit_from : 63 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (fs_periphery_r64_c16) {
    area : 0.0000 ;
    is_macro_cell : true ;
    dont_touch : true ;
    dont_use : true ;
    interface_timing : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (SAE) {
      direction : input ;
      clock : true ;
      capacitance : 0.085900 ;
      rise_capacitance : 0.085900 ;
      fall_capacitance : 0.083088 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    bus (BL) {
      bus_type : bus_16 ;
      direction : input ;
      capacitance : 0.051443 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    bus (BLB) {
      bus_type : bus_16 ;
      direction : input ;
      capacitance : 0.048813 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    bus (ENP_N) {
      bus_type : bus_64 ;
      direction : input ;
      capacitance : 0.001330 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      pin (ENP_N[0]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[1]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[2]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[3]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[4]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[5]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[6]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[7]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[8]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[9]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[10]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[11]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[12]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[13]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[14]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[15]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[16]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[17]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[18]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[19]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[20]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[21]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[22]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[23]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[24]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[25]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[26]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[27]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[28]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[29]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[30]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[31]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[32]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[33]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[34]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[35]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[36]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[37]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[38]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[39]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[40]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[41]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[42]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[43]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[44]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[45]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[46]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[47]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[48]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[49]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[50]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[51]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[52]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[53]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[54]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[55]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[56]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[57]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[58]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[59]) {
        capacitance : 0.001697 ;
      }
      pin (ENP_N[60]) {
        capacitance : 0.001089 ;
      }
      pin (ENP_N[61]) {
        capacitance : 0.001175 ;
      }
      pin (ENP_N[62]) {
        capacitance : 0.001359 ;
      }
      pin (ENP_N[63]) {
        capacitance : 0.001697 ;
      }
    }
    bus (ENN_N) {
      bus_type : bus_64 ;
      direction : input ;
      capacitance : 0.001330 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      pin (ENN_N[0]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[1]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[2]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[3]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[4]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[5]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[6]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[7]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[8]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[9]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[10]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[11]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[12]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[13]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[14]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[15]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[16]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[17]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[18]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[19]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[20]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[21]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[22]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[23]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[24]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[25]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[26]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[27]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[28]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[29]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[30]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[31]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[32]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[33]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[34]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[35]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[36]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[37]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[38]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[39]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[40]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[41]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[42]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[43]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[44]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[45]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[46]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[47]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[48]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[49]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[50]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[51]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[52]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[53]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[54]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[55]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[56]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[57]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[58]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[59]) {
        capacitance : 0.001697 ;
      }
      pin (ENN_N[60]) {
        capacitance : 0.001089 ;
      }
      pin (ENN_N[61]) {
        capacitance : 0.001175 ;
      }
      pin (ENN_N[62]) {
        capacitance : 0.001359 ;
      }
      pin (ENN_N[63]) {
        capacitance : 0.001697 ;
      }
    }
    bus (ENP) {
      bus_type : bus_64 ;
      direction : input ;
      capacitance : 0.001329 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      pin (ENP[0]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[1]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[2]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[3]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[4]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[5]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[6]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[7]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[8]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[9]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[10]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[11]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[12]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[13]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[14]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[15]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[16]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[17]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[18]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[19]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[20]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[21]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[22]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[23]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[24]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[25]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[26]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[27]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[28]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[29]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[30]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[31]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[32]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[33]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[34]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[35]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[36]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[37]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[38]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[39]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[40]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[41]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[42]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[43]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[44]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[45]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[46]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[47]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[48]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[49]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[50]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[51]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[52]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[53]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[54]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[55]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[56]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[57]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[58]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[59]) {
        capacitance : 0.001696 ;
      }
      pin (ENP[60]) {
        capacitance : 0.001089 ;
      }
      pin (ENP[61]) {
        capacitance : 0.001174 ;
      }
      pin (ENP[62]) {
        capacitance : 0.001358 ;
      }
      pin (ENP[63]) {
        capacitance : 0.001696 ;
      }
    }
    bus (ENN) {
      bus_type : bus_64 ;
      direction : input ;
      capacitance : 0.001329 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      pin (ENN[0]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[1]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[2]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[3]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[4]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[5]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[6]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[7]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[8]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[9]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[10]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[11]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[12]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[13]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[14]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[15]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[16]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[17]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[18]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[19]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[20]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[21]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[22]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[23]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[24]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[25]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[26]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[27]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[28]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[29]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[30]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[31]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[32]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[33]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[34]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[35]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[36]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[37]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[38]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[39]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[40]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[41]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[42]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[43]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[44]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[45]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[46]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[47]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[48]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[49]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[50]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[51]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[52]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[53]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[54]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[55]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[56]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[57]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[58]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[59]) {
        capacitance : 0.001696 ;
      }
      pin (ENN[60]) {
        capacitance : 0.001089 ;
      }
      pin (ENN[61]) {
        capacitance : 0.001174 ;
      }
      pin (ENN[62]) {
        capacitance : 0.001358 ;
      }
      pin (ENN[63]) {
        capacitance : 0.001696 ;
      }
    }
    bus (Q) {
      bus_type : bus_16 ;
      direction : output ;
      max_capacitance : 0.0400 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "SAE" ;
        timing_type : rising_edge ;
        cell_rise(sae_q_tmpl) {
          values( \
        "0.44661, 0.58483, 1.06086", \
        "0.45162, 0.58939, 1.06507", \
        "0.47916, 0.61579, 1.09041" );
        }
        rise_transition(sae_q_tmpl) {
          values( \
        "0.09611, 0.27005, 0.92917", \
        "0.09588, 0.26992, 0.92911", \
        "0.09534, 0.26958, 0.92890" );
        }
        cell_fall(sae_q_tmpl) {
          values( \
        "0.38888, 0.43652, 0.57643", \
        "0.39432, 0.44144, 0.58097", \
        "0.42285, 0.46873, 0.60709" );
        }
        fall_transition(sae_q_tmpl) {
          values( \
        "0.08478, 0.14848, 0.38954", \
        "0.08266, 0.14660, 0.38843", \
        "0.07789, 0.14211, 0.38551" );
        }
      }
      internal_power () {
        related_pin : "SAE" ;
        related_pg_pin : VDD ;
        rise_power(sae_q_ptmpl) {
          values( \
        "0.22643, 0.22671, 0.22780", \
        "0.23048, 0.23082, 0.23194", \
        "0.25887, 0.25931, 0.26052" );
        }
        fall_power(sae_q_ptmpl) {
          values( \
        "0.22643, 0.22671, 0.22780", \
        "0.23048, 0.23082, 0.23194", \
        "0.25887, 0.25931, 0.26052" );
        }
      }
    }
    bus (QB) {
      bus_type : bus_16 ;
      direction : output ;
      max_capacitance : 0.0400 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "SAE" ;
        timing_type : rising_edge ;
        cell_rise(sae_q_tmpl) {
          values( \
        "0.44504, 0.58327, 1.05926", \
        "0.45035, 0.58813, 1.06378", \
        "0.47859, 0.61522, 1.08983" );
        }
        rise_transition(sae_q_tmpl) {
          values( \
        "0.09617, 0.26998, 0.92916", \
        "0.09596, 0.26987, 0.92911", \
        "0.09541, 0.26959, 0.92890" );
        }
        cell_fall(sae_q_tmpl) {
          values( \
        "0.39041, 0.43808, 0.57803", \
        "0.39555, 0.44271, 0.58226", \
        "0.42340, 0.46930, 0.60767" );
        }
        fall_transition(sae_q_tmpl) {
          values( \
        "0.08484, 0.14861, 0.38962", \
        "0.08279, 0.14675, 0.38850", \
        "0.07791, 0.14215, 0.38554" );
        }
      }
    }
    pin (RBL_PRE_N) {
      direction : input ;
      capacitance : 0.001735 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    pin (WLE) {
      direction : input ;
      capacitance : 0.043067 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    pin (RSAE) {
      direction : output ;
      max_capacitance : 0.0800 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "WLE" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise(wle_rsae_tmpl) {
          values( \
        "0.25269, 0.26812, 0.31713", \
        "0.26699, 0.28240, 0.33140", \
        "0.28965, 0.30506, 0.35407" );
        }
        rise_transition(wle_rsae_tmpl) {
          values( \
        "0.02669, 0.05141, 0.15587", \
        "0.02651, 0.05140, 0.15584", \
        "0.02656, 0.05141, 0.15585" );
        }
      }
      timing () {
        related_pin : "RBL_PRE_N" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_fall(wle_rsae_tmpl) {
          values( \
        "0.58404, 0.60013, 0.64744", \
        "0.60147, 0.61754, 0.66486", \
        "0.64089, 0.65699, 0.70431" );
        }
        fall_transition(wle_rsae_tmpl) {
          values( \
        "0.02431, 0.04517, 0.12542", \
        "0.02476, 0.04479, 0.12537", \
        "0.02421, 0.04517, 0.12543" );
        }
      }
    }
  }
}
