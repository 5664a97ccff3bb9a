library (vaskel_tt_025C_1v80) {
  comment : "Vaskel, SKY130 standard cells, corner tt: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 96 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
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
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 1.8) ;
  voltage_map (VNB, 0) ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : tt_025C_1v80 ;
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
    cell_leakage_power : 0.2523104 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0002083209 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5044125 ;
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
      capacitance : 0.002659514 ;
      rise_capacitance : 0.002659232 ;
      fall_capacitance : 0.002659514 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.12 ;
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
            "0.02016358, 0.02622358, 0.04351137, 0.06868045, 0.129521, 0.2947693, 0.6799796", \
            "0.02729624, 0.03375087, 0.05143079, 0.07693968, 0.1381227, 0.303593, 0.6889216", \
            "0.04005155, 0.04895842, 0.07024931, 0.09746989, 0.1596069, 0.3258525, 0.7113434", \
            "0.05773562, 0.07177505, 0.103247, 0.1387097, 0.2087089, 0.3783548, 0.765475", \
            "0.08370096, 0.1045941, 0.153459, 0.2080049, 0.3051579, 0.5012885, 0.8974821", \
            "0.1141343, 0.1412512, 0.2061289, 0.281412, 0.4170879, 0.6686503, 1.106377", \
            "0.1391514, 0.1705549, 0.2462088, 0.3351873, 0.4994573, 0.8026881, 1.293702" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01673776, 0.02483152, 0.049249, 0.08592589, 0.1757604, 0.4207526, 0.992395", \
            "0.01965812, 0.02702022, 0.05032309, 0.08651913, 0.175979, 0.4207535, 0.9923945", \
            "0.02983066, 0.03717581, 0.05842497, 0.09171852, 0.178349, 0.4215009, 0.992395", \
            "0.0494948, 0.05978343, 0.08376952, 0.1154711, 0.1943732, 0.4279282, 0.994484", \
            "0.08295601, 0.09939491, 0.1364554, 0.1769073, 0.2569799, 0.4701297, 1.012078", \
            "0.1275746, 0.1487151, 0.2001038, 0.2578298, 0.3588719, 0.57387, 1.078035", \
            "0.1687667, 0.1924378, 0.2520659, 0.3223109, 0.4462424, 0.6816846, 1.172225" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01558076, 0.01927361, 0.02936664, 0.04394501, 0.07935576, 0.175738, 0.4005358", \
            "0.02142189, 0.02629493, 0.03844801, 0.05437393, 0.09039477, 0.1868033, 0.4116136", \
            "0.02933395, 0.03659805, 0.05357765, 0.0737464, 0.1150587, 0.2146043, 0.4393921", \
            "0.03800758, 0.04914019, 0.07460043, 0.1034, 0.1574614, 0.2728509, 0.5061703", \
            "0.044553, 0.06163402, 0.1006676, 0.1444333, 0.2234874, 0.3768863, 0.6493647", \
            "0.04218872, 0.06569542, 0.119571, 0.1799951, 0.2888313, 0.4932263, 0.8291637", \
            "0.03385805, 0.06199234, 0.1268803, 0.1998311, 0.3312737, 0.5768078, 0.9690323" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.00930147, 0.0133497, 0.02559521, 0.04438441, 0.09079213, 0.2175154, 0.5132001", \
            "0.01274102, 0.01702805, 0.02925406, 0.04713673, 0.09176759, 0.2175161, 0.5131995", \
            "0.0204977, 0.02579816, 0.0393989, 0.05785407, 0.1012805, 0.2213003, 0.5133668", \
            "0.0350169, 0.0424898, 0.06019326, 0.08184336, 0.1279427, 0.2458815, 0.5242926", \
            "0.06371037, 0.07462082, 0.09998263, 0.129397, 0.1863087, 0.3135586, 0.5881129", \
            "0.1047249, 0.1192899, 0.1530743, 0.1918457, 0.2645244, 0.4139679, 0.7025878", \
            "0.1426869, 0.159741, 0.1998237, 0.2456468, 0.3308697, 0.5012354, 0.8108433" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.007483118, 0.00763929, 0.007862087, 0.007983986, 0.0080772, 0.008132437, 0.008155673", \
            "0.007254181, 0.007350906, 0.007559767, 0.0077365, 0.007920648, 0.008056977, 0.008122031", \
            "0.007320983, 0.007335013, 0.007405449, 0.007514203, 0.007701238, 0.007915217, 0.008048993", \
            "0.007891798, 0.007820672, 0.007709397, 0.007651027, 0.007654167, 0.007781352, 0.007944442", \
            "0.009762761, 0.009557338, 0.009179717, 0.008853983, 0.008452091, 0.008107419, 0.008003219", \
            "0.01328811, 0.01290369, 0.01218205, 0.01153899, 0.0106374, 0.009544185, 0.008741194", \
            "0.01701134, 0.01648646, 0.01546396, 0.0145448, 0.01323454, 0.01149754, 0.009963723" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0009156586, -0.0007983308, -0.0006645916, -0.0006063342, -0.0005677379, -0.0005469866, -0.0005387533", \
            "-0.00124655, -0.00110002, -0.0008719753, -0.0007398555, -0.000637213, -0.0005763122, -0.0005506471", \
            "-0.001468076, -0.001369879, -0.001148527, -0.0009631851, -0.0007761469, -0.0006424375, -0.0005801086", \
            "-0.001284844, -0.001322732, -0.00128002, -0.001161282, -0.0009607493, -0.0007534617, -0.0006346455", \
            "0.000187631, -0.0001390071, -0.0006245152, -0.0008529937, -0.0009232526, -0.0008182891, -0.0006862343", \
            "0.003428521, 0.002807371, 0.001621504, 0.0007115258, -9.085991e-05, -0.0004923016, -0.0005660028", \
            "0.00696339, 0.006150792, 0.004468574, 0.002976643, 0.001321412, 0.0001904083, -0.0002486969" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_buf_x2) {
    area : 7.992 ;
    cell_leakage_power : 0.756929 ;
    leakage_power () {
      when : "!A" ;
      value : 1.009031 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.504827 ;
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
      capacitance : 0.002833962 ;
      rise_capacitance : 0.002833662 ;
      fall_capacitance : 0.002833962 ;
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
            "0.04969804, 0.05349584, 0.06334902, 0.07671441, 0.1078363, 0.1909681, 0.3838038", \
            "0.05935727, 0.06317979, 0.07303141, 0.08636634, 0.1174954, 0.2007063, 0.3935983", \
            "0.07645832, 0.08048218, 0.0905637, 0.103953, 0.1350851, 0.2184197, 0.4114241", \
            "0.1014134, 0.1061293, 0.117121, 0.1308739, 0.1620212, 0.2453649, 0.4385546", \
            "0.1335854, 0.1397829, 0.153535, 0.1688793, 0.2006288, 0.2837251, 0.4769498", \
            "0.1591194, 0.1667779, 0.1841226, 0.2028344, 0.2371713, 0.3205746, 0.5136793", \
            "0.1717234, 0.180285, 0.2001904, 0.221869, 0.2598362, 0.3445426, 0.5380584" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.013989, 0.0177009, 0.02893935, 0.04646116, 0.0907306, 0.2130755, 0.4989068", \
            "0.01441274, 0.01808303, 0.0292019, 0.04661013, 0.09076747, 0.2130756, 0.4989073", \
            "0.01603616, 0.0195751, 0.03027637, 0.04729574, 0.09108175, 0.2131823, 0.4989209", \
            "0.02011883, 0.02346507, 0.03330966, 0.04926533, 0.09190437, 0.2135019, 0.4991085", \
            "0.02758127, 0.03166639, 0.041293, 0.05531837, 0.09465372, 0.2141846, 0.4995512", \
            "0.03604752, 0.04130974, 0.05287836, 0.06643848, 0.1016845, 0.2163143, 0.5003186", \
            "0.04271925, 0.04881556, 0.0623516, 0.07704887, 0.1103047, 0.2200143, 0.5018612" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.06373013, 0.06753907, 0.07653418, 0.08711236, 0.1082282, 0.1584017, 0.2711706", \
            "0.07158713, 0.07538826, 0.08437646, 0.09497224, 0.1161359, 0.1663441, 0.2791259", \
            "0.09097139, 0.09485151, 0.1039904, 0.1147242, 0.1360861, 0.1864622, 0.2993189", \
            "0.1264696, 0.1308589, 0.1409636, 0.1525108, 0.174868, 0.2260718, 0.3391493", \
            "0.1815737, 0.1871395, 0.1998896, 0.2139267, 0.2392302, 0.2928384, 0.4066337", \
            "0.2389438, 0.2456187, 0.2611071, 0.2783396, 0.3084394, 0.3664128, 0.4814047", \
            "0.2822353, 0.289635, 0.3069059, 0.3262854, 0.3602646, 0.422754, 0.5394379" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01328372, 0.01596381, 0.02282815, 0.03208053, 0.05373162, 0.1140515, 0.2602304", \
            "0.01336643, 0.0160629, 0.02296103, 0.03219562, 0.05379983, 0.1140748, 0.2602321", \
            "0.01414151, 0.01684805, 0.0236909, 0.03282591, 0.05425336, 0.114269, 0.2602866", \
            "0.0174211, 0.02021312, 0.02701495, 0.03593718, 0.05676638, 0.1156409, 0.2606815", \
            "0.02531372, 0.02855806, 0.03613611, 0.04500628, 0.06450957, 0.1202833, 0.2626012", \
            "0.03447951, 0.03823461, 0.04722318, 0.05743593, 0.07686728, 0.1286315, 0.2658967", \
            "0.04155475, 0.04559093, 0.05544989, 0.06680644, 0.08749177, 0.1371201, 0.269524" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01119265, 0.01133748, 0.01170842, 0.01209554, 0.01255984, 0.01290905, 0.0130618", \
            "0.01093119, 0.01104947, 0.0113606, 0.01170655, 0.01217732, 0.01258819, 0.01278094", \
            "0.01064347, 0.01071577, 0.01092863, 0.01119539, 0.01162401, 0.01210358, 0.01238227", \
            "0.0106522, 0.01067003, 0.01076218, 0.01092045, 0.01124312, 0.0117209, 0.01209214", \
            "0.01174235, 0.01169664, 0.0116509, 0.01167136, 0.01181798, 0.01217776, 0.01257993", \
            "0.0146656, 0.01454979, 0.01437761, 0.01427233, 0.01423422, 0.01440351, 0.01473893", \
            "0.0181655, 0.01798292, 0.01770779, 0.01751437, 0.01733857, 0.01734035, 0.01757838" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01971437, 0.01989465, 0.02034174, 0.02074434, 0.0211542, 0.02143179, 0.0215521", \
            "0.01935526, 0.0195187, 0.01993269, 0.02032519, 0.02075123, 0.02105596, 0.02119126", \
            "0.01911837, 0.01923874, 0.01957261, 0.01992787, 0.02037844, 0.02076295, 0.02095581", \
            "0.01943306, 0.01947024, 0.0196718, 0.01994834, 0.02038284, 0.02085618, 0.02114475", \
            "0.02135057, 0.02120943, 0.02115349, 0.02127932, 0.02160181, 0.02208527, 0.02246369", \
            "0.02522108, 0.02489183, 0.02447657, 0.02439023, 0.02453916, 0.02493611, 0.02533868", \
            "0.02929808, 0.02885469, 0.02816641, 0.02787645, 0.02786445, 0.02816126, 0.02854742" \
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
