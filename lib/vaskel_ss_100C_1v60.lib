library (vaskel_ss_100C_1v60) {
  comment : "Vaskel, SKY130 standard cells, corner ss: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 96 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
  delay_model : table_lookup ;
  technology (cmos) ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 100 ;
  nom_voltage : 1.6 ;
  voltage_map (VPWR, 1.6) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 1.6) ;
  voltage_map (VNB, 0) ;
  operating_conditions (ss_100C_1v60) {
    process : 1 ;
    temperature : 100 ;
    voltage : 1.6 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : ss_100C_1v60 ;
  default_fanout_load : 1 ;
  lu_table_template (vaskel_delay_7x7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
    index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
  }
  power_lut_template (vaskel_energy_7x7) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
    index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
  }
  cell (vaskel_inv_x1) {
    area : 4.7952 ;
    cell_leakage_power : 1.4149 ;
    leakage_power () {
      when : "!A" ;
      value : 0.006868436 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.822932 ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      physical_connection : device_layer ;
      voltage_name : "VNB" ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      physical_connection : device_layer ;
      voltage_name : "VPB" ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002619024 ;
      rise_capacitance : 0.002619024 ;
      fall_capacitance : 0.002618869 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.05 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0288601, 0.03717133, 0.06063071, 0.09497291, 0.1782435, 0.4047446, 0.9329424", \
            "0.03668385, 0.04536569, 0.06951397, 0.1044139, 0.1879438, 0.4146283, 0.9429117", \
            "0.05186499, 0.06292, 0.09049394, 0.1270245, 0.2121358, 0.4394869, 0.967926", \
            "0.07332389, 0.09023408, 0.1287474, 0.1738118, 0.2663937, 0.498264, 1.028133", \
            "0.0989948, 0.1261429, 0.18739, 0.2544276, 0.3764138, 0.6343838, 1.175345", \
            "0.118995, 0.1561294, 0.2424506, 0.3383123, 0.5062904, 0.8247431, 1.405952", \
            "0.1296363, 0.1735827, 0.2772015, 0.394495, 0.6013152, 0.9791716, 1.616928" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02466024, 0.03576762, 0.06929119, 0.1198182, 0.243403, 0.5804609, 1.366933", \
            "0.0268971, 0.03743037, 0.07034904, 0.1203877, 0.2435069, 0.5804608, 1.366933", \
            "0.03696224, 0.04710939, 0.07746554, 0.1250133, 0.2458587, 0.5810329, 1.366933", \
            "0.05970604, 0.07182632, 0.1031826, 0.1478067, 0.2604936, 0.5873797, 1.368753", \
            "0.1014091, 0.1205964, 0.1632638, 0.2133211, 0.3228212, 0.6266024, 1.386073", \
            "0.1516174, 0.179392, 0.2415767, 0.3084072, 0.4326576, 0.7294684, 1.447726", \
            "0.1937183, 0.227161, 0.3042192, 0.3876183, 0.5331352, 0.8417196, 1.537697" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02416162, 0.02983835, 0.04576123, 0.06912746, 0.1258721, 0.280319, 0.6405435", \
            "0.03275235, 0.03953189, 0.05723867, 0.08138632, 0.1383176, 0.2928368, 0.6530923", \
            "0.0471219, 0.05651692, 0.07921551, 0.1074792, 0.1686761, 0.3242741, 0.6845508", \
            "0.06859862, 0.08267503, 0.1153392, 0.1532551, 0.2274292, 0.3968959, 0.7602936", \
            "0.100813, 0.1226819, 0.1728286, 0.2291834, 0.3325375, 0.5417758, 0.940439", \
            "0.1346981, 0.1654192, 0.235594, 0.313991, 0.454867, 0.7239004, 1.188015", \
            "0.1593102, 0.1966646, 0.2822006, 0.3775563, 0.5483238, 0.8681205, 1.39595" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01524671, 0.02196028, 0.04248478, 0.0735617, 0.1496129, 0.3570414, 0.841042", \
            "0.01845439, 0.02523224, 0.04512098, 0.07500918, 0.1498553, 0.3570408, 0.8410423", \
            "0.02694205, 0.0344639, 0.05507259, 0.08473447, 0.156544, 0.3583575, 0.841042", \
            "0.04377693, 0.05357375, 0.07797363, 0.1098157, 0.1822592, 0.3767437, 0.8453899", \
            "0.0763416, 0.09054757, 0.1239386, 0.1637922, 0.2452322, 0.4429759, 0.8948611", \
            "0.1206889, 0.1400389, 0.1846364, 0.2360213, 0.3346037, 0.5509482, 1.006645", \
            "0.1597698, 0.1832413, 0.2367138, 0.2975109, 0.4113773, 0.6491323, 1.118507" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.006216227, 0.006321791, 0.006443086, 0.006498682, 0.006537221, 0.006558483, 0.006566716", \
            "0.005998363, 0.00609753, 0.006267285, 0.006377117, 0.006470114, 0.006528863, 0.006554194", \
            "0.005912976, 0.005961141, 0.006081544, 0.006201486, 0.006345248, 0.006464013, 0.006524125", \
            "0.006064717, 0.00605444, 0.006063548, 0.006107873, 0.006213403, 0.00636272, 0.006468397", \
            "0.006750761, 0.00666673, 0.006520727, 0.00641489, 0.00632892, 0.006334448, 0.006414973", \
            "0.008128642, 0.007957323, 0.00763602, 0.007356317, 0.007002727, 0.006672999, 0.00653193", \
            "0.009617984, 0.009373958, 0.008906393, 0.008486837, 0.007913265, 0.007262035, 0.006830702" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0005125017, -0.000427768, -0.0003397453, -0.000304008, -0.0002811307, -0.0002694851, -0.000266042", \
            "-0.0007630242, -0.0006436167, -0.0004758467, -0.0003879255, -0.0003236737, -0.000287407, -0.0002735359", \
            "-0.0009889267, -0.0008870983, -0.0006889855, -0.0005450608, -0.0004145669, -0.0003287712, -0.0002915745", \
            "-0.001026761, -0.0009909958, -0.0008720156, -0.0007352414, -0.0005585231, -0.0004055455, -0.0003271646", \
            "-0.0005650319, -0.0006473008, -0.0007343894, -0.0007360369, -0.0006514696, -0.0004942496, -0.0003762767", \
            "0.0006388247, 0.0004105073, 2.975101e-05, -0.0002154945, -0.0003957944, -0.0004245715, -0.0003605726", \
            "0.002030484, 0.001692744, 0.001066099, 0.0005865834, 0.0001166892, -0.0001777489, -0.0002507591" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_buf_x2) {
    area : 7.992 ;
    cell_leakage_power : 4.240761 ;
    leakage_power () {
      when : "!A" ;
      value : 5.648219 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.833302 ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      physical_connection : device_layer ;
      voltage_name : "VNB" ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      physical_connection : device_layer ;
      voltage_name : "VPB" ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002793755 ;
      rise_capacitance : 0.002793755 ;
      fall_capacitance : 0.002793351 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.12 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.07744281, 0.08330191, 0.09804069, 0.1172388, 0.1606429, 0.2758488, 0.5435187", \
            "0.08905154, 0.0949114, 0.109622, 0.1288141, 0.172282, 0.2875716, 0.5552713", \
            "0.1125111, 0.1185099, 0.1334333, 0.1527736, 0.1964236, 0.3119063, 0.5796942", \
            "0.1523632, 0.1589141, 0.1746591, 0.1944719, 0.2384391, 0.3541885, 0.6222174", \
            "0.2162735, 0.2244228, 0.2427208, 0.2640404, 0.3089314, 0.4248632, 0.6931383", \
            "0.2853111, 0.2954854, 0.3180158, 0.3424261, 0.3895255, 0.5057868, 0.7740534", \
            "0.3362449, 0.3478334, 0.3737423, 0.4013735, 0.4513495, 0.5684293, 0.8366491" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02270335, 0.02816567, 0.04428095, 0.06885151, 0.1308129, 0.3034265, 0.7079683", \
            "0.02291491, 0.02836107, 0.0444167, 0.06893536, 0.1308297, 0.3034274, 0.7079682", \
            "0.02423628, 0.0295969, 0.04543806, 0.06968713, 0.1312181, 0.3035135, 0.7079695", \
            "0.02812574, 0.03321109, 0.0483567, 0.07181617, 0.1323107, 0.3039488, 0.7081551", \
            "0.0369537, 0.04218918, 0.05618971, 0.07768664, 0.1353858, 0.3049623, 0.7087386", \
            "0.04776005, 0.05405452, 0.06866551, 0.08838669, 0.1415707, 0.3068191, 0.7095164", \
            "0.05601918, 0.06331487, 0.07954939, 0.09901683, 0.1488682, 0.3093419, 0.7103385" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.09631176, 0.1020475, 0.1157595, 0.132093, 0.1652087, 0.2451903, 0.4260779", \
            "0.105226, 0.1109582, 0.1246716, 0.1410327, 0.1741937, 0.2542071, 0.4351064", \
            "0.1268141, 0.1325656, 0.1463413, 0.1628142, 0.1961752, 0.2763971, 0.4573669", \
            "0.1686673, 0.1747758, 0.1892681, 0.206433, 0.2407165, 0.3216777, 0.5028417", \
            "0.2364641, 0.2436947, 0.2604029, 0.2795218, 0.316332, 0.399526, 0.5816074", \
            "0.3027468, 0.3115904, 0.3318277, 0.3541936, 0.3949985, 0.4817576, 0.6648775", \
            "0.3455353, 0.3555112, 0.3784368, 0.4036748, 0.4483119, 0.5386119, 0.722774" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.021268, 0.02538815, 0.03642028, 0.05163502, 0.0876358, 0.1879354, 0.4294813", \
            "0.02134217, 0.02549131, 0.03650306, 0.05168829, 0.08766004, 0.1879447, 0.4294801", \
            "0.02185524, 0.02598919, 0.03699869, 0.05213586, 0.08798406, 0.1881229, 0.4295301", \
            "0.02453592, 0.02872345, 0.03973527, 0.05470499, 0.0900346, 0.1891346, 0.429816", \
            "0.03234207, 0.03669293, 0.04764916, 0.0622672, 0.09652412, 0.1931817, 0.431571", \
            "0.04364209, 0.04859191, 0.06029723, 0.07469632, 0.1073573, 0.2000602, 0.4346075", \
            "0.05245734, 0.05794774, 0.07079811, 0.0857759, 0.1176427, 0.2069882, 0.4374695" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.009182287, 0.009296131, 0.009566187, 0.009808839, 0.01004099, 0.01017, 0.01020999", \
            "0.009013324, 0.00911471, 0.00935871, 0.009593546, 0.009848386, 0.01000807, 0.01005864", \
            "0.008773114, 0.008848615, 0.00904115, 0.009245836, 0.009513071, 0.009731959, 0.009819662", \
            "0.008626485, 0.008665321, 0.008785394, 0.008937213, 0.009178388, 0.009444249, 0.009593034", \
            "0.00894656, 0.008940615, 0.008967337, 0.00903863, 0.009201585, 0.009453372, 0.009653019", \
            "0.01001438, 0.009965397, 0.009903097, 0.009888045, 0.009941078, 0.01011074, 0.01030463", \
            "0.01133955, 0.01125692, 0.01112925, 0.01104885, 0.01100557, 0.01107435, 0.01122404" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01561379, 0.0157521, 0.0160761, 0.01634609, 0.01659675, 0.01675066, 0.01681177", \
            "0.01541772, 0.01554847, 0.01586206, 0.01613521, 0.01640012, 0.01656666, 0.01663262", \
            "0.01519355, 0.01530198, 0.01557487, 0.01583763, 0.01613055, 0.01634302, 0.01643495", \
            "0.0151409, 0.01520923, 0.01541059, 0.01563847, 0.01594757, 0.01623082, 0.01637765", \
            "0.01570303, 0.01570368, 0.01578881, 0.01594023, 0.01621077, 0.01653849, 0.01675265", \
            "0.01713673, 0.01705246, 0.01699597, 0.01704944, 0.01723362, 0.01753622, 0.01777846", \
            "0.01873875, 0.01858935, 0.01841552, 0.01838695, 0.01849159, 0.01874626, 0.01898426" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_tap) {
    area : 1.5984 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
  }
  cell (vaskel_fill1) {
    area : 1.5984 ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      physical_connection : device_layer ;
      voltage_name : "VNB" ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      physical_connection : device_layer ;
      voltage_name : "VPB" ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
  }
}
