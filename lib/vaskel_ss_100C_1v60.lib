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
    area : 15.984 ;
    cell_leakage_power : 4.344864 ;
    leakage_power () {
      when : "!CLK&!D&!Q" ;
      value : 3.032888 ;
    }
    leakage_power () {
      when : "!CLK&!D&Q" ;
      value : 2.844348 ;
    }
    leakage_power () {
      when : "!CLK&D&!Q" ;
      value : 8.671839 ;
    }
    leakage_power () {
      when : "!CLK&D&Q" ;
      value : 2.835969 ;
    }
    leakage_power () {
      when : "CLK&!D&!Q" ;
      value : 4.439063 ;
    }
    leakage_power () {
      when : "CLK&D&Q" ;
      value : 4.245075 ;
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
      capacitance : 0.003938209 ;
      rise_capacitance : 0.003938209 ;
      fall_capacitance : 0.003936594 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-0.0001337925, -0.0002763979, -0.0004783491, -0.0006477195, -0.0006186812, -0.000251871, 0.0002519819") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.01059841, 0.0104306, 0.01026868, 0.01021649, 0.01039683, 0.01088787, 0.01146008") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.002506088 ;
      rise_capacitance : 0.002506088 ;
      fall_capacitance : 0.002505355 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-3.722999e-05, -0.0002751704, -0.0005009076, -0.0005585113, -0.0001797835, 0.0008612128, 0.002082106") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.006742937, 0.006555319, 0.006470122, 0.006591414, 0.007183006, 0.008390449, 0.009702351") ;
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
            "0.1338929, 0.1474753, 0.1802301, 0.2214869, 0.3116277, 0.5421994, 1.070052", \
            "0.1453871, 0.1589508, 0.1916542, 0.2328912, 0.3230492, 0.5536352, 1.081489", \
            "0.1716011, 0.1852381, 0.2180225, 0.2593258, 0.3495711, 0.5802337, 1.108124", \
            "0.2190458, 0.2331145, 0.2665465, 0.3082861, 0.3990765, 0.6302284, 1.158223", \
            "0.29704, 0.3127895, 0.3486287, 0.3918279, 0.4838138, 0.7159103, 1.244618", \
            "0.3767055, 0.3953617, 0.4362609, 0.4825369, 0.5767395, 0.8099883, 1.339416", \
            "0.4290999, 0.4499247, 0.4957283, 0.5457487, 0.6428134, 0.8772499, 1.406924" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04393616, 0.05553884, 0.08831465, 0.1367961, 0.2562514, 0.5857522, 1.366665", \
            "0.0438956, 0.05551269, 0.08831037, 0.1367931, 0.2562352, 0.5857402, 1.366663", \
            "0.0446174, 0.05619906, 0.08889145, 0.1371896, 0.2563825, 0.5857373, 1.36666", \
            "0.04736261, 0.05879961, 0.09111138, 0.1390212, 0.2576282, 0.5862359, 1.366722", \
            "0.05571445, 0.06693729, 0.09789202, 0.1442341, 0.2608799, 0.5879022, 1.367552", \
            "0.06770224, 0.08016186, 0.1106522, 0.1542688, 0.2667261, 0.590419, 1.368938", \
            "0.07732013, 0.09128849, 0.1232428, 0.1655144, 0.2736939, 0.5929121, 1.369857" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1901062, 0.2036041, 0.2355953, 0.2740074, 0.3497701, 0.5155162, 0.8777881", \
            "0.2028334, 0.2163312, 0.2483125, 0.2867093, 0.3624633, 0.5282161, 0.8904959", \
            "0.2319824, 0.2454519, 0.2773791, 0.3157308, 0.391463, 0.5572305, 0.9195299", \
            "0.2854893, 0.2989108, 0.3307074, 0.3689244, 0.4445012, 0.6101469, 0.9724414", \
            "0.3750725, 0.3884571, 0.4201873, 0.4583323, 0.5337951, 0.6992337, 1.061205", \
            "0.4758685, 0.4892873, 0.5211069, 0.559342, 0.6348961, 0.8003288, 1.16204", \
            "0.5528804, 0.5663641, 0.5983189, 0.6366936, 0.7124214, 0.8780105, 1.23972" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04281969, 0.05300966, 0.0793725, 0.1142965, 0.1858414, 0.3755287, 0.8491319", \
            "0.0428105, 0.05299353, 0.0793654, 0.1142971, 0.1858437, 0.3755288, 0.8491315", \
            "0.04265222, 0.05284716, 0.0792642, 0.1142509, 0.1858335, 0.3755284, 0.8491314", \
            "0.04234376, 0.05255011, 0.0789692, 0.1139511, 0.1855583, 0.3753308, 0.8490741", \
            "0.04221852, 0.05241998, 0.07883177, 0.1137978, 0.1853232, 0.3748855, 0.8485369", \
            "0.04251313, 0.05271379, 0.07914234, 0.1140888, 0.1855118, 0.3747417, 0.8480089", \
            "0.04295553, 0.05316233, 0.07958997, 0.1145264, 0.1858754, 0.3749528, 0.8478457" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01542855, 0.0154799, 0.01563006, 0.01578297, 0.01594328, 0.01604932, 0.01609051", \
            "0.0152709, 0.01532063, 0.01546395, 0.01561387, 0.01577876, 0.0158896, 0.01593123", \
            "0.01499704, 0.01503736, 0.01515831, 0.01529424, 0.01546408, 0.01559232, 0.01564161", \
            "0.01470521, 0.01472695, 0.01480979, 0.01491772, 0.01507963, 0.01523449, 0.01530402", \
            "0.01462912, 0.01462201, 0.01464811, 0.01470994, 0.0148336, 0.01499834, 0.01510168", \
            "0.01509188, 0.0150542, 0.01502211, 0.01503311, 0.01510011, 0.01523699, 0.01535658", \
            "0.01581625, 0.01575554, 0.01568085, 0.01565297, 0.01567169, 0.01577142, 0.01588675" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0190491, 0.01907981, 0.01920058, 0.01933873, 0.01951347, 0.0196609, 0.01973488", \
            "0.01900559, 0.01903741, 0.01915809, 0.01929311, 0.01946487, 0.01961283, 0.01968849", \
            "0.01898327, 0.01901697, 0.01913677, 0.01926611, 0.01943203, 0.01958136, 0.01966122", \
            "0.01907802, 0.01911323, 0.01923144, 0.01935482, 0.01951358, 0.01966405, 0.01974999", \
            "0.01952073, 0.01955534, 0.01967059, 0.01978853, 0.01993962, 0.02008966, 0.0201824", \
            "0.02038348, 0.02041409, 0.02052336, 0.02063796, 0.02078502, 0.02093452, 0.02103314", \
            "0.02131266, 0.02133849, 0.02144102, 0.02155309, 0.02169962, 0.02184998, 0.02195232" \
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
            "0.1547949, 0.1683035, 0.2008554, 0.2419641, 0.3322752, 0.5627391, 1.090659", \
            "0.1662586, 0.1797639, 0.212295, 0.2533935, 0.3437127, 0.5741906, 1.102118", \
            "0.1920058, 0.2055681, 0.2381539, 0.2792741, 0.3696218, 0.6001537, 1.128119", \
            "0.2402133, 0.2541253, 0.2872873, 0.3287978, 0.4195259, 0.6502923, 1.178336", \
            "0.3265599, 0.341562, 0.3766006, 0.4194473, 0.5113604, 0.7427463, 1.271055", \
            "0.4290831, 0.4460219, 0.4844334, 0.5297085, 0.6238213, 0.856223, 1.384763", \
            "0.5083365, 0.5271857, 0.569159, 0.6170525, 0.713591, 0.9471163, 1.475798" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04442852, 0.05593114, 0.08855252, 0.1369814, 0.2563836, 0.5856424, 1.366638", \
            "0.04442389, 0.05593198, 0.08856673, 0.1369894, 0.2563844, 0.5856411, 1.366638", \
            "0.04484632, 0.05632447, 0.08890345, 0.1372253, 0.256474, 0.5856481, 1.366637", \
            "0.04661152, 0.05816668, 0.0906449, 0.1386788, 0.2573504, 0.5858908, 1.366651", \
            "0.05176233, 0.06350765, 0.0957793, 0.1430555, 0.2601277, 0.5868998, 1.366929", \
            "0.06054481, 0.07271712, 0.104708, 0.1507622, 0.2652472, 0.5888023, 1.367459", \
            "0.06873217, 0.08172086, 0.1139611, 0.1589359, 0.2707887, 0.590904, 1.367991" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1854669, 0.1990808, 0.2313013, 0.2698152, 0.345722, 0.5114354, 0.8736552", \
            "0.1942938, 0.2079031, 0.2401173, 0.2786362, 0.3545534, 0.5202748, 0.8824984", \
            "0.2154306, 0.2290508, 0.2612973, 0.2998836, 0.3758855, 0.5416638, 0.9039097", \
            "0.2589358, 0.2727232, 0.3052766, 0.3441582, 0.4205664, 0.586664, 0.9490474", \
            "0.3367814, 0.3515124, 0.3860163, 0.4267329, 0.5054916, 0.6734015, 1.036262", \
            "0.42116, 0.4375616, 0.4755918, 0.519743, 0.6031528, 0.7750367, 1.139297", \
            "0.4788159, 0.4968268, 0.5382655, 0.585733, 0.6737255, 0.8497008, 1.21529" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.04306743, 0.05318814, 0.07939571, 0.1143101, 0.1860131, 0.3755942, 0.8491247", \
            "0.04307453, 0.05319363, 0.07941196, 0.114322, 0.1860151, 0.375593, 0.8491243", \
            "0.04326232, 0.05341109, 0.07965764, 0.114537, 0.1861248, 0.3756191, 0.8491262", \
            "0.04439047, 0.05458536, 0.08082846, 0.1155854, 0.1868703, 0.3759725, 0.849231", \
            "0.04909677, 0.05966887, 0.08647465, 0.1213021, 0.1916648, 0.3784494, 0.8498657", \
            "0.05737316, 0.06863336, 0.09661607, 0.1320601, 0.2015885, 0.3844831, 0.8520845", \
            "0.06561406, 0.07751243, 0.106606, 0.1426815, 0.211608, 0.390835, 0.8544417" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01731731, 0.01735235, 0.01746483, 0.01759125, 0.01774731, 0.01787345, 0.01793229", \
            "0.01718607, 0.01722076, 0.0173295, 0.01745345, 0.01761067, 0.01773962, 0.01779982", \
            "0.01704653, 0.01707611, 0.0171716, 0.01728484, 0.01743969, 0.01757816, 0.01764566", \
            "0.0169328, 0.01695035, 0.01701873, 0.017109, 0.01725155, 0.01740406, 0.01748821", \
            "0.01705584, 0.01705074, 0.01707196, 0.01712217, 0.01722889, 0.01738289, 0.01749127", \
            "0.01772904, 0.01769825, 0.01766736, 0.01767154, 0.01772682, 0.01785393, 0.01797056", \
            "0.01864803, 0.01859823, 0.01852985, 0.01849927, 0.01850976, 0.01860345, 0.0187141" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02336593, 0.02340596, 0.02355839, 0.02371694, 0.02389203, 0.02402171, 0.02408132", \
            "0.02325629, 0.02329526, 0.02344544, 0.02360366, 0.02378029, 0.02391188, 0.02397247", \
            "0.02314838, 0.02318229, 0.02332074, 0.02347392, 0.02365423, 0.02379454, 0.02386072", \
            "0.02309867, 0.02311852, 0.02322747, 0.02336383, 0.02354729, 0.02370876, 0.02379104", \
            "0.02340533, 0.02339584, 0.02344932, 0.02354826, 0.02371702, 0.0239038, 0.02401573", \
            "0.02436206, 0.02431395, 0.02429891, 0.02434916, 0.02447976, 0.02466784, 0.02480286", \
            "0.0255373, 0.02545527, 0.02538205, 0.02539033, 0.02548076, 0.02565343, 0.02579599" \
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
