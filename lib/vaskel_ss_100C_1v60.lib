library (vaskel_ss_100C_1v60) {
  comment : "Vaskel, SKY130 standard cells, corner ss: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 96 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition. A latch (its latch group's enable is its clock pin): the arc from data_in is measured with the enable held high, the rising_edge arc from the enable is its opening edge with data_in steady from before it; the enable's internal_power is its energy when the output does not change (the mean of data_in = output = 0 and 1), data_in's is its energy while the latch is opaque, each a table by the pin's own transition; each edge is measured from a settled state, the stored value set where the latch starts opaque; the leakage states are those of data_in, enable and output that can hold (the output equals data_in while the enable is high)" ;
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
  power_lut_template (vaskel_energy_7) {
    variable_1 : input_transition_time ;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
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
            "0.006216227, 0.006321791, 0.006443086, 0.006498682, 0.006537221, 0.006558483, 0.006564487", \
            "0.005998363, 0.00609753, 0.006267285, 0.006377117, 0.006470114, 0.006528863, 0.00655193", \
            "0.005912976, 0.005961141, 0.006081544, 0.006201486, 0.006345248, 0.006464013, 0.006521771", \
            "0.006064717, 0.00605444, 0.006063548, 0.006107873, 0.006213403, 0.00636272, 0.00646581", \
            "0.006750761, 0.00666673, 0.006520727, 0.00641489, 0.00632892, 0.006334448, 0.0064117", \
            "0.008128642, 0.007957323, 0.00763602, 0.007356317, 0.007002727, 0.006672999, 0.006527114", \
            "0.009617984, 0.009373958, 0.008906393, 0.008486837, 0.007913265, 0.007262035, 0.006823648" \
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
            "0.3027468, 0.3115903, 0.3318277, 0.3541936, 0.3949985, 0.4817576, 0.6648775", \
            "0.3455353, 0.3555112, 0.3784368, 0.4036748, 0.4483119, 0.5386119, 0.722774" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.021268, 0.02538815, 0.03642028, 0.05163502, 0.0876358, 0.1879354, 0.4294813", \
            "0.02134217, 0.02549131, 0.03650307, 0.05168829, 0.08766004, 0.1879447, 0.4294801", \
            "0.02185524, 0.0259892, 0.03699869, 0.05213586, 0.08798406, 0.1881229, 0.4295301", \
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
  cell (vaskel_latch_x1) {
    area : 17.5824 ;
    cell_leakage_power : 4.344976 ;
    leakage_power () {
      when : "!CLK&!D&!Q" ;
      value : 3.032989 ;
    }
    leakage_power () {
      when : "!CLK&!D&Q" ;
      value : 2.84443 ;
    }
    leakage_power () {
      when : "!CLK&D&!Q" ;
      value : 8.671953 ;
    }
    leakage_power () {
      when : "!CLK&D&Q" ;
      value : 2.836082 ;
    }
    leakage_power () {
      when : "CLK&!D&!Q" ;
      value : 4.439153 ;
    }
    leakage_power () {
      when : "CLK&D&Q" ;
      value : 4.245248 ;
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
    latch ("IQ", "IQN") {
      enable : "CLK" ;
      data_in : "D" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.003922319 ;
      rise_capacitance : 0.003922319 ;
      fall_capacitance : 0.003920804 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("8.349955e-05, -5.842265e-05, -0.0002542531, -0.000416143, -0.000381423, -9.330145e-06, 0.0004975313") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.0104962, 0.01033192, 0.0101764, 0.01012814, 0.01031102, 0.01080549, 0.01138135") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.002478927 ;
      rise_capacitance : 0.002478927 ;
      fall_capacitance : 0.002478115 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-8.530895e-05, -0.0003230183, -0.0005372398, -0.0005815406, -0.0001851975, 0.0008774456, 0.002117486") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.006719838, 0.006538738, 0.006462796, 0.006592403, 0.007198959, 0.008429825, 0.009764278") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.12 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.130369, 0.1439938, 0.1767872, 0.2180481, 0.3081296, 0.5386314, 1.066486", \
            "0.1420459, 0.1556437, 0.1883728, 0.2296131, 0.3197153, 0.550234, 1.078092", \
            "0.1684374, 0.1821081, 0.2149051, 0.256203, 0.3463961, 0.5770005, 1.104898", \
            "0.2159181, 0.2300365, 0.2634856, 0.3052117, 0.3959328, 0.6270207, 1.155028", \
            "0.2936641, 0.3095019, 0.345418, 0.3886187, 0.4805265, 0.7125413, 1.241234", \
            "0.3729562, 0.3916842, 0.4327006, 0.4790197, 0.5731639, 0.8063342, 1.335719", \
            "0.4251605, 0.446015, 0.4918638, 0.5419297, 0.6389496, 0.8733264, 1.402949" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04343745, 0.0550767, 0.0879241, 0.1365156, 0.2560288, 0.5857834, 1.367258", \
            "0.0434073, 0.05505258, 0.08792125, 0.1365066, 0.256007, 0.5857701, 1.367256", \
            "0.04416035, 0.05576375, 0.08852311, 0.136908, 0.2561554, 0.5857655, 1.367252", \
            "0.04702652, 0.0584346, 0.09077373, 0.1387306, 0.2573671, 0.5862493, 1.367313", \
            "0.05543577, 0.06668488, 0.09763779, 0.1439798, 0.2605979, 0.5878661, 1.368106", \
            "0.06723875, 0.07978941, 0.1104049, 0.1540533, 0.2664551, 0.5903551, 1.369433", \
            "0.07671239, 0.09071543, 0.1228307, 0.165213, 0.273411, 0.5928388, 1.370317" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1860007, 0.1992594, 0.2306604, 0.2684253, 0.3431973, 0.5078225, 0.8696074", \
            "0.1987348, 0.2119937, 0.243384, 0.2811329, 0.3558961, 0.5205282, 0.8823211", \
            "0.2280233, 0.2412615, 0.2725933, 0.3102997, 0.3850434, 0.5496905, 0.911503", \
            "0.281729, 0.2949179, 0.3261407, 0.3637254, 0.4383279, 0.6028651, 0.9646741", \
            "0.3717054, 0.3848668, 0.4160341, 0.4535602, 0.5280653, 0.692416, 1.05393", \
            "0.473228, 0.4864314, 0.5176961, 0.5553191, 0.6299225, 0.7942777, 1.155553", \
            "0.5510026, 0.5642761, 0.595692, 0.6334617, 0.7082415, 0.8727485, 1.23402" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04155743, 0.05159727, 0.07763151, 0.1123013, 0.1836272, 0.373719, 0.8480527", \
            "0.04154719, 0.05158314, 0.07762448, 0.1123015, 0.1836311, 0.3737193, 0.8480527", \
            "0.04138899, 0.0514493, 0.07753996, 0.1122591, 0.1836298, 0.3737195, 0.848053", \
            "0.04111843, 0.05118875, 0.077286, 0.1119987, 0.1833799, 0.3735353, 0.8479995", \
            "0.04103555, 0.05108164, 0.07717483, 0.111886, 0.1831806, 0.3731315, 0.847504", \
            "0.04137515, 0.05143501, 0.07751915, 0.1121975, 0.1833793, 0.3730099, 0.8470163", \
            "0.04187034, 0.05192201, 0.07801207, 0.1126522, 0.183746, 0.3732131, 0.8468614" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01570133, 0.01575678, 0.01591641, 0.01607473, 0.01623554, 0.0163387, 0.0163777", \
            "0.01554336, 0.01559646, 0.01574736, 0.01590228, 0.01606865, 0.01617764, 0.01621755", \
            "0.01527252, 0.01531507, 0.01544106, 0.01558099, 0.01575346, 0.01588154, 0.01592986", \
            "0.01498925, 0.01501216, 0.01509798, 0.01520873, 0.01537318, 0.01552918, 0.01559861", \
            "0.01492486, 0.01491814, 0.01494601, 0.01500988, 0.01513572, 0.01530181, 0.01540564", \
            "0.01539894, 0.01536092, 0.01532987, 0.01534258, 0.01541164, 0.01555017, 0.01567021", \
            "0.01613191, 0.0160704, 0.01599624, 0.01596987, 0.01599067, 0.01609213, 0.01620799" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01923169, 0.0192656, 0.01939151, 0.01953176, 0.01970671, 0.01985301, 0.01992612", \
            "0.0191883, 0.01922341, 0.01934927, 0.0194863, 0.01965816, 0.01980498, 0.01987979", \
            "0.01917268, 0.01920956, 0.01933443, 0.01946577, 0.01963179, 0.01978002, 0.01985903", \
            "0.01928076, 0.0193188, 0.01944179, 0.01956723, 0.01972628, 0.01987583, 0.0199609", \
            "0.01974563, 0.01978277, 0.0199022, 0.02002212, 0.02017374, 0.02032307, 0.02041528", \
            "0.02064215, 0.02067465, 0.02078757, 0.02090406, 0.02105192, 0.02120117, 0.02129929", \
            "0.02160647, 0.02163378, 0.02173949, 0.02185332, 0.02200068, 0.02215084, 0.02225269" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1520308, 0.1655816, 0.1981483, 0.2392568, 0.3295296, 0.5599082, 1.087844", \
            "0.1635629, 0.1771092, 0.2096572, 0.2507525, 0.3410326, 0.5714272, 1.099371", \
            "0.1893928, 0.2029927, 0.2355911, 0.2767033, 0.3670104, 0.5974611, 1.125444", \
            "0.2376227, 0.2515803, 0.2847525, 0.3262486, 0.4169268, 0.6476079, 1.17567", \
            "0.3238999, 0.33895, 0.3740033, 0.4168318, 0.5086833, 0.7399695, 1.268286", \
            "0.4262276, 0.4432284, 0.4816613, 0.5269155, 0.6209571, 0.8532506, 1.381787", \
            "0.5053325, 0.5242466, 0.5662434, 0.6141087, 0.7105642, 0.943982, 1.472658" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.044119, 0.05561689, 0.08826408, 0.1367213, 0.2561493, 0.585635, 1.367227", \
            "0.04414141, 0.05563616, 0.08827028, 0.136735, 0.2561522, 0.5856346, 1.367227", \
            "0.04455981, 0.05604221, 0.08861074, 0.1369689, 0.2562408, 0.5856421, 1.367227", \
            "0.04635626, 0.05786671, 0.09034553, 0.1384155, 0.2571121, 0.5858819, 1.36724", \
            "0.05149009, 0.06322124, 0.09548095, 0.1427814, 0.2598693, 0.586872, 1.367504", \
            "0.06028064, 0.0724399, 0.1044018, 0.1504601, 0.2649525, 0.5887525, 1.368014", \
            "0.06845855, 0.08141513, 0.1136222, 0.1585877, 0.2704579, 0.5908382, 1.368534" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1776586, 0.1910645, 0.2227514, 0.2606512, 0.3355985, 0.5001717, 0.8618973", \
            "0.1866183, 0.2000179, 0.2316973, 0.2696023, 0.3445612, 0.5091431, 0.870873", \
            "0.2078446, 0.2212542, 0.2529593, 0.2909359, 0.3659838, 0.5306244, 0.8923775", \
            "0.2512523, 0.2648331, 0.2968619, 0.335145, 0.4106085, 0.5755654, 0.9374497", \
            "0.3284812, 0.3430369, 0.377065, 0.4172243, 0.4950764, 0.6618247, 1.024153", \
            "0.4118497, 0.4281038, 0.4657222, 0.5093679, 0.5919229, 0.7625995, 1.126221", \
            "0.4685992, 0.486495, 0.5275635, 0.5745577, 0.6617342, 0.8364675, 1.201338" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04192709, 0.05189013, 0.07775366, 0.1123983, 0.1838445, 0.3737729, 0.8480413", \
            "0.04193273, 0.05190024, 0.07776562, 0.1124086, 0.1838449, 0.3737708, 0.848041", \
            "0.04209627, 0.05208914, 0.07802208, 0.1126306, 0.1839648, 0.3737967, 0.8480426", \
            "0.04327771, 0.05332594, 0.07922399, 0.1137026, 0.184715, 0.3741397, 0.8481394", \
            "0.04805537, 0.05848905, 0.08496261, 0.1195039, 0.1895499, 0.3765809, 0.8487355", \
            "0.05639624, 0.06753044, 0.09521115, 0.1303786, 0.1995203, 0.3824976, 0.8508115", \
            "0.06465574, 0.07643928, 0.1052381, 0.141056, 0.209565, 0.3887607, 0.8530484" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01738363, 0.01741898, 0.01753272, 0.0176624, 0.01782232, 0.01795102, 0.01801084", \
            "0.01725158, 0.01728617, 0.01739652, 0.01752345, 0.01768409, 0.01781586, 0.01787724", \
            "0.01711995, 0.01714926, 0.01724541, 0.01736056, 0.01751866, 0.01766011, 0.01772908", \
            "0.0170203, 0.01703734, 0.01710562, 0.01719703, 0.01734156, 0.01749649, 0.01758221", \
            "0.01716645, 0.01716046, 0.01718091, 0.01723133, 0.01733877, 0.01749415, 0.01760354", \
            "0.01786156, 0.01782959, 0.01779744, 0.01780119, 0.0178564, 0.01798429, 0.01810138", \
            "0.01879741, 0.01874609, 0.01867605, 0.01864506, 0.01865494, 0.01874909, 0.01885995" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02322513, 0.0232691, 0.02343025, 0.0235931, 0.02376869, 0.02389638, 0.02395447", \
            "0.02311575, 0.02315843, 0.02331695, 0.02347945, 0.02365685, 0.02378674, 0.02384595", \
            "0.02301187, 0.02304891, 0.02319457, 0.02335187, 0.02353351, 0.0236727, 0.02373779", \
            "0.0229715, 0.02299372, 0.02310834, 0.02324877, 0.02343387, 0.02359494, 0.02367641", \
            "0.02329247, 0.0232846, 0.02334252, 0.0234452, 0.02361593, 0.02380314, 0.02391421", \
            "0.02426913, 0.02422188, 0.02421069, 0.02426409, 0.0243969, 0.02458633, 0.02472068", \
            "0.02546254, 0.02538175, 0.02531239, 0.02532387, 0.02541766, 0.02559139, 0.02573365" \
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
