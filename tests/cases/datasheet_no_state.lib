/* datasheet_no_state: the typical library of INV_1 and TAP_1 as valley.liberty wrote it, without the leakage state A of INV_1,
   for the datasheet tests */
library ("valley__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
  }
  cell ("INV_1") {
    area : 3.2844;
    cell_leakage_power : 0.00137846;
    leakage_power () {
      when : "!A";
      value : 0.000121651;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0023563;
      rise_capacitance : 0.00235631;
      fall_capacitance : 0.00235629;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.109573;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.027231, 0.0374683, 0.0616509, 0.117899, 0.257135, 0.581309, 1.41455", \
            "0.0353994, 0.0453607, 0.0696269, 0.126332, 0.26601, 0.590432, 1.4238", \
            "0.0530311, 0.0634327, 0.0872578, 0.143921, 0.283956, 0.608723, 1.4423", \
            "0.0789707, 0.0950976, 0.124255, 0.180427, 0.320396, 0.645461, 1.47934", \
            "0.124867, 0.151114, 0.198068, 0.272769, 0.413079, 0.737976, 1.57212", \
            "0.192138, 0.231673, 0.303947, 0.418893, 0.599897, 0.924581, 1.75835", \
            "0.293663, 0.348474, 0.452025, 0.621687, 0.888987, 1.2769, 2.10901" );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0217173, 0.0349252, 0.0679407, 0.14716, 0.345197, 0.807277, 1.99548", \
            "0.0217175, 0.0349246, 0.0679418, 0.147162, 0.345199, 0.807278, 1.99548", \
            "0.0277965, 0.0378935, 0.0679939, 0.147163, 0.345202, 0.80728, 1.99548", \
            "0.0434326, 0.0542786, 0.0775145, 0.147998, 0.345202, 0.807286, 1.99549", \
            "0.0723661, 0.0888488, 0.118691, 0.174449, 0.347893, 0.807291, 1.9955", \
            "0.113685, 0.139971, 0.185746, 0.257977, 0.398668, 0.810834, 1.99551", \
            "0.171083, 0.209537, 0.279407, 0.386845, 0.555536, 0.89221, 1.99565" );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0151538, 0.0196157, 0.0302591, 0.0552949, 0.11756, 0.262694, 0.635824", \
            "0.0218546, 0.0268018, 0.0375769, 0.0627559, 0.125109, 0.270285, 0.643434", \
            "0.0295168, 0.0375422, 0.0521066, 0.0778512, 0.140267, 0.285486, 0.65866", \
            "0.0369036, 0.0491094, 0.0712481, 0.106987, 0.170812, 0.315979, 0.689144", \
            "0.0413723, 0.0608876, 0.0962517, 0.153058, 0.24403, 0.392719, 0.765552", \
            "0.0317209, 0.061336, 0.115188, 0.20174, 0.339426, 0.542283, 0.919211", \
            "-0.0075673, 0.0352042, 0.113551, 0.240278, 0.44203, 0.736941, 1.20922" );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00894332, 0.0144158, 0.0281123, 0.0609986, 0.143225, 0.335087, 0.82845", \
            "0.0113662, 0.0156135, 0.0281599, 0.0609997, 0.143226, 0.335088, 0.82845", \
            "0.0189433, 0.02408, 0.0341346, 0.0621704, 0.143234, 0.33509, 0.828451", \
            "0.0307754, 0.0381724, 0.0519175, 0.0760359, 0.145695, 0.335106, 0.828454", \
            "0.0536844, 0.0653573, 0.0863489, 0.12088, 0.181066, 0.341803, 0.828478", \
            "0.0896996, 0.107462, 0.139159, 0.189972, 0.273371, 0.410846, 0.836404", \
            "0.145194, 0.171135, 0.21755, 0.291373, 0.409582, 0.589425, 0.943784" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00600087, 0.0061763, 0.00635857, 0.00647898, 0.00654201, 0.00656857, 0.00658085", \
            "0.00574147, 0.00587534, 0.00608654, 0.0063024, 0.00645301, 0.00652865, 0.00656441", \
            "0.00563681, 0.00571321, 0.00586249, 0.00608542, 0.0063099, 0.0064545, 0.00653021", \
            "0.00563579, 0.00566562, 0.00574167, 0.00589333, 0.0061236, 0.00633147, 0.00647034", \
            "0.00580841, 0.00578668, 0.00577496, 0.00581014, 0.00593679, 0.0061428, 0.00634577", \
            "0.00631986, 0.00623062, 0.00611264, 0.0060012, 0.00595282, 0.00602587, 0.00620804", \
            "0.00748736, 0.00728254, 0.00700036, 0.0066802, 0.00636775, 0.00617707, 0.00616818" );
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.000784101, -0.000676067, -0.000586697, -0.000538607, -0.000515642, -0.000506826, -0.000503063", \
            "-0.00106355, -0.000912558, -0.00073611, -0.000614062, -0.00054975, -0.000521248, -0.00050901", \
            "-0.00127805, -0.00114358, -0.000935633, -0.000738807, -0.000609638, -0.000548816, -0.000520065", \
            "-0.00136793, -0.00129209, -0.00113044, -0.00090617, -0.000708393, -0.000597265, -0.000541228", \
            "-0.00125902, -0.00126147, -0.00121786, -0.00107975, -0.000864087, -0.000689566, -0.000584292", \
            "-0.000757126, -0.000857274, -0.000968727, -0.00101809, -0.00093896, -0.000778403, -0.000637427", \
            "0.000465217, 0.00022982, -0.000107305, -0.000448476, -0.000678414, -0.000716545, -0.000639659" );
        }
      }
    }
  }
  cell ("TAP_1") {
    area : 1.0948;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}
