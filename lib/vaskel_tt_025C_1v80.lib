library (vaskel_tt_025C_1v80) {
  comment : "Vaskel, SKY130 standard cells, corner tt: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 48 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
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
      capacitance : 0.002659428 ;
      rise_capacitance : 0.00265894 ;
      fall_capacitance : 0.002659428 ;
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
            "0.02016434, 0.02622403, 0.04351387, 0.06868278, 0.1295235, 0.2947704, 0.6799812", \
            "0.02729852, 0.03375362, 0.05143811, 0.07694892, 0.1381324, 0.3036018, 0.6889302", \
            "0.04005178, 0.04896147, 0.07025674, 0.09747942, 0.1596324, 0.3258775, 0.7113682", \
            "0.05771739, 0.0717648, 0.1032558, 0.1387242, 0.2087327, 0.378418, 0.7655389", \
            "0.08365506, 0.1045457, 0.1534195, 0.2079989, 0.3051885, 0.5013467, 0.897623", \
            "0.114047, 0.1411674, 0.2060324, 0.281328, 0.4170775, 0.6687223, 1.106506", \
            "0.1389876, 0.1704246, 0.2460712, 0.3350451, 0.4993755, 0.8027647, 1.293856" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01674183, 0.02485084, 0.04924882, 0.08592923, 0.1757624, 0.4207518, 0.9923946", \
            "0.01966445, 0.02703293, 0.05033158, 0.08652507, 0.1759787, 0.4207529, 0.9923941", \
            "0.02985549, 0.03719376, 0.05843642, 0.09173426, 0.1783656, 0.421503, 0.9923945", \
            "0.04950993, 0.05981301, 0.08380304, 0.1155003, 0.1944032, 0.4279713, 0.9944953", \
            "0.08297043, 0.09940846, 0.1364962, 0.1769858, 0.2570557, 0.4702078, 1.012187", \
            "0.1275655, 0.1487294, 0.2001272, 0.2578949, 0.3590261, 0.5740213, 1.078218", \
            "0.1687502, 0.1924296, 0.2520984, 0.3223576, 0.4464274, 0.6819249, 1.172409" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01558321, 0.01927716, 0.02936921, 0.04394932, 0.07935832, 0.1757406, 0.4005384", \
            "0.02142868, 0.0263019, 0.03845628, 0.0543865, 0.09040498, 0.1868132, 0.4116235", \
            "0.02935012, 0.03661442, 0.05359736, 0.07376581, 0.1150861, 0.2146476, 0.4394194", \
            "0.03804502, 0.04918249, 0.07464038, 0.1034477, 0.1575109, 0.2729182, 0.5062862", \
            "0.0446389, 0.0617331, 0.1007757, 0.1445233, 0.2235989, 0.3770125, 0.6495315", \
            "0.04236208, 0.06589547, 0.1197677, 0.1801878, 0.2890108, 0.4934756, 0.8294171", \
            "0.03405318, 0.06225361, 0.1271418, 0.2001365, 0.3316076, 0.5771079, 0.9694234" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.009309029, 0.01335539, 0.02561803, 0.04438688, 0.09079911, 0.2175142, 0.5131994", \
            "0.01274352, 0.01703382, 0.02926271, 0.04715003, 0.09176901, 0.2175158, 0.5132002", \
            "0.02049997, 0.02581525, 0.03941291, 0.05786901, 0.1013019, 0.2213018, 0.5133503", \
            "0.035023, 0.0424881, 0.06020344, 0.08186136, 0.1279556, 0.2459272, 0.5242989", \
            "0.0637518, 0.07464775, 0.09998599, 0.129405, 0.1863384, 0.3135763, 0.5882129", \
            "0.1047268, 0.1193413, 0.1531289, 0.1918519, 0.2645389, 0.4140358, 0.7026548", \
            "0.1427786, 0.1597417, 0.1999329, 0.2457388, 0.3308624, 0.5012973, 0.8109224" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.007482459, 0.007638647, 0.007861581, 0.007983496, 0.008076637, 0.008131869, 0.008155221", \
            "0.00725429, 0.007351046, 0.007559872, 0.007736451, 0.007920443, 0.008056743, 0.008121908", \
            "0.007320999, 0.007334986, 0.007405255, 0.007513881, 0.007700771, 0.007914743, 0.008048639", \
            "0.007891891, 0.007820692, 0.007709366, 0.007650863, 0.007653911, 0.007781093, 0.007944319", \
            "0.009762899, 0.009557432, 0.009179731, 0.008853991, 0.008452059, 0.008107419, 0.008003308", \
            "0.01328825, 0.0129038, 0.01218211, 0.01153899, 0.01063743, 0.009544279, 0.008741328", \
            "0.01701156, 0.01648667, 0.01546411, 0.01454489, 0.01323461, 0.01149771, 0.009963943" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0009153392, -0.0007980836, -0.0006643083, -0.0006060723, -0.0005674841, -0.0005467397, -0.0005385026", \
            "-0.001246049, -0.001099553, -0.0008716086, -0.000739527, -0.0006368346, -0.0005758935, -0.0005502236", \
            "-0.001467512, -0.001369393, -0.00114817, -0.0009628171, -0.0007757485, -0.0006419872, -0.0005796287", \
            "-0.001284816, -0.001322777, -0.001280188, -0.001161536, -0.0009610378, -0.0007536968, -0.0006348236", \
            "0.0001877272, -0.0001390056, -0.0006244536, -0.000853039, -0.0009234875, -0.0008185809, -0.000686477", \
            "0.003429184, 0.00280783, 0.001621621, 0.0007116953, -9.077332e-05, -0.0004924496, -0.0005661783", \
            "0.006964489, 0.006151762, 0.004469073, 0.002976711, 0.001321707, 0.0001903713, -0.0002488344" \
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
      capacitance : 0.00283385 ;
      rise_capacitance : 0.002833354 ;
      fall_capacitance : 0.00283385 ;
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
            "0.04970509, 0.05350202, 0.06335471, 0.07671968, 0.1078415, 0.1909736, 0.3838082", \
            "0.05936859, 0.06319121, 0.07304572, 0.08637951, 0.1175085, 0.2007195, 0.3936103", \
            "0.07647949, 0.08050432, 0.09058648, 0.103978, 0.1351061, 0.218441, 0.4114449", \
            "0.1014554, 0.1061703, 0.1171676, 0.1309217, 0.1620709, 0.245411, 0.4386005", \
            "0.1336918, 0.1398872, 0.1536347, 0.1689764, 0.2007279, 0.2838226, 0.4770463", \
            "0.1593178, 0.1669737, 0.1843128, 0.2030316, 0.237377, 0.3207775, 0.5138822", \
            "0.1719888, 0.1805547, 0.2004715, 0.2221611, 0.2601265, 0.3448361, 0.5383498" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01404233, 0.0177056, 0.02894305, 0.04646485, 0.09073127, 0.2130754, 0.4989069", \
            "0.01442681, 0.01810638, 0.02920882, 0.04661209, 0.09077584, 0.2130771, 0.4989062", \
            "0.01609777, 0.01957878, 0.03027761, 0.04730016, 0.09108211, 0.2131843, 0.4989215", \
            "0.02011553, 0.0235296, 0.03333006, 0.04927286, 0.09190592, 0.2135016, 0.4991081", \
            "0.02760687, 0.03165994, 0.04128331, 0.05530773, 0.0946562, 0.2141845, 0.499551", \
            "0.03604614, 0.0413093, 0.05289011, 0.06646249, 0.1017038, 0.2163138, 0.5003179", \
            "0.04275307, 0.04884771, 0.06237715, 0.07707704, 0.1103173, 0.2200155, 0.5018596" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.06372977, 0.06753809, 0.07653494, 0.08711165, 0.1082289, 0.1584022, 0.271171", \
            "0.07159631, 0.07539276, 0.08438572, 0.09498126, 0.1161449, 0.166353, 0.2791345", \
            "0.09097476, 0.09486027, 0.1039985, 0.1147331, 0.1360958, 0.1864733, 0.2993293", \
            "0.1264802, 0.1308684, 0.1409745, 0.152521, 0.174881, 0.2260853, 0.3391624", \
            "0.181548, 0.1871055, 0.1998614, 0.2139046, 0.2392146, 0.2928282, 0.4066235", \
            "0.2388489, 0.2455224, 0.2610137, 0.2782484, 0.3083507, 0.3663319, 0.4813257", \
            "0.2820968, 0.289491, 0.3067647, 0.3261437, 0.3601212, 0.4226153, 0.5393024" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01328573, 0.01599633, 0.02286309, 0.03207869, 0.05372903, 0.1140572, 0.2602315", \
            "0.0133883, 0.01607561, 0.02296582, 0.03220614, 0.05380133, 0.1140751, 0.2602319", \
            "0.01415308, 0.01684083, 0.02369686, 0.03284603, 0.05426008, 0.1142676, 0.2602878", \
            "0.01745639, 0.02021278, 0.0270317, 0.035955, 0.05677771, 0.1156427, 0.2606808", \
            "0.02532689, 0.02858588, 0.03616212, 0.04503659, 0.06452758, 0.1202938, 0.2626037", \
            "0.03449796, 0.03824025, 0.04722709, 0.05744283, 0.07689258, 0.1286427, 0.2659045", \
            "0.04154956, 0.04558753, 0.05545352, 0.06680707, 0.08749052, 0.1371302, 0.2695306" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01119297, 0.0113373, 0.0117082, 0.01209546, 0.0125596, 0.0129083, 0.01306095", \
            "0.01093093, 0.01104883, 0.0113601, 0.0117061, 0.01217694, 0.01258767, 0.01278048", \
            "0.01064399, 0.01071639, 0.01092913, 0.0111958, 0.01162401, 0.01210306, 0.01238168", \
            "0.01065214, 0.01066985, 0.01076218, 0.01092031, 0.01124247, 0.01171986, 0.01209108", \
            "0.01174317, 0.01169725, 0.01165119, 0.01167123, 0.01181748, 0.0121768, 0.01257896", \
            "0.01466667, 0.01455068, 0.01437816, 0.01427282, 0.01423423, 0.01440303, 0.01473844", \
            "0.01816539, 0.01798271, 0.01770771, 0.01751428, 0.0173385, 0.01734007, 0.01757826" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01971386, 0.01989403, 0.02034126, 0.02074378, 0.02115354, 0.02143117, 0.02155147", \
            "0.01935577, 0.019519, 0.019933, 0.02032523, 0.02075132, 0.02105598, 0.02119132", \
            "0.01911846, 0.01923833, 0.0195722, 0.01992733, 0.02037807, 0.02076257, 0.02095547", \
            "0.01943354, 0.01947028, 0.01967156, 0.01994811, 0.02038254, 0.02085597, 0.02114463", \
            "0.02135113, 0.02121012, 0.02115378, 0.0212795, 0.02160194, 0.02208528, 0.02246378", \
            "0.02522147, 0.02489207, 0.02447687, 0.02439043, 0.02453923, 0.0249362, 0.02533899", \
            "0.02929784, 0.02885441, 0.02816632, 0.02787637, 0.02786446, 0.02816135, 0.02854766" \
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
