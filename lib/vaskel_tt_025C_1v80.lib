library (vaskel_tt_025C_1v80) {
  comment : "Vaskel, SKY130 standard cells, corner tt: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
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
    cell_leakage_power : 0.2523098 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0002083927 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5044111 ;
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
      capacitance : 0.002660394 ;
      rise_capacitance : 0.002659799 ;
      fall_capacitance : 0.002660394 ;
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
            "0.02163793, 0.0282989, 0.04712785, 0.07449722, 0.1406316, 0.320283, 0.7391058", \
            "0.02892739, 0.03527158, 0.05400686, 0.08156101, 0.1479724, 0.3278537, 0.7467892", \
            "0.04321114, 0.05260753, 0.07324751, 0.1004432, 0.1668238, 0.3469245, 0.7660421", \
            "0.06171873, 0.07673676, 0.1102702, 0.1464494, 0.2137763, 0.3933819, 0.8124966", \
            "0.08906234, 0.111097, 0.1630315, 0.2213138, 0.3228965, 0.5122503, 0.9298916", \
            "0.1213104, 0.1497483, 0.2181421, 0.2980846, 0.442966, 0.7030408, 1.128496", \
            "0.1478473, 0.1807238, 0.2602575, 0.3543132, 0.5292745, 0.8508186, 1.329536" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0183697, 0.02727189, 0.05412869, 0.09444107, 0.1930022, 0.4618039, 1.089009", \
            "0.01962051, 0.02752843, 0.05412095, 0.09444268, 0.1930022, 0.4618037, 1.08901", \
            "0.032223, 0.03875365, 0.05885273, 0.09517317, 0.1930001, 0.4618025, 1.089009", \
            "0.05284836, 0.06396362, 0.08839702, 0.1167931, 0.1989899, 0.4618033, 1.089009", \
            "0.08777668, 0.1053676, 0.1454293, 0.1881308, 0.2628991, 0.4800772, 1.089008", \
            "0.134691, 0.1570562, 0.2119838, 0.2743583, 0.381062, 0.5808094, 1.111215", \
            "0.1780546, 0.2030174, 0.2663519, 0.3417948, 0.4753928, 0.7091822, 1.184897" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01534577, 0.01914096, 0.02985434, 0.04550171, 0.08343712, 0.1866347, 0.4273012", \
            "0.02204679, 0.02625789, 0.03707981, 0.05285076, 0.09090071, 0.1941721, 0.4348709", \
            "0.031141, 0.03838012, 0.05433824, 0.07160485, 0.1096974, 0.2130482, 0.4537936", \
            "0.04063492, 0.05218719, 0.07809985, 0.10624, 0.1550246, 0.2586583, 0.4993286", \
            "0.04745837, 0.06548357, 0.1063301, 0.1514583, 0.2305489, 0.3716417, 0.6138919", \
            "0.04423484, 0.06917989, 0.1261628, 0.1895595, 0.3020286, 0.5049273, 0.8063628", \
            "0.03453064, 0.06441841, 0.1332901, 0.2103327, 0.3476204, 0.5975778, 0.9701933" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.009463769, 0.01399348, 0.02767187, 0.04826048, 0.09855952, 0.2357605, 0.5559069", \
            "0.01181672, 0.01530189, 0.02774826, 0.04825873, 0.09856027, 0.2357595, 0.555907", \
            "0.02112192, 0.0257298, 0.03636768, 0.052261, 0.09869304, 0.2357613, 0.5559064", \
            "0.03732991, 0.04458352, 0.06090088, 0.07903372, 0.1152628, 0.2369261, 0.5559069", \
            "0.06925352, 0.08024615, 0.1052956, 0.1333242, 0.18331, 0.2829918, 0.5610661", \
            "0.1148662, 0.129816, 0.1640646, 0.2025162, 0.2720159, 0.4007124, 0.6326901", \
            "0.1571122, 0.1747262, 0.2158209, 0.2620099, 0.3456531, 0.5016868, 0.7457457" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.007515491, 0.007687208, 0.007913359, 0.008026205, 0.008107151, 0.008153046, 0.00817205", \
            "0.007266681, 0.007376674, 0.007610305, 0.00779376, 0.007968425, 0.008087676, 0.00814199", \
            "0.007324478, 0.007340917, 0.00742621, 0.007555587, 0.007759982, 0.007965938, 0.008082707", \
            "0.007899926, 0.007824421, 0.007711959, 0.007661072, 0.007688139, 0.00784057, 0.007997809", \
            "0.009794948, 0.00957787, 0.009184529, 0.008851609, 0.00845209, 0.008135858, 0.008061931", \
            "0.01336139, 0.0129618, 0.01221132, 0.01154743, 0.01062748, 0.009536628, 0.008770745", \
            "0.01712155, 0.01658219, 0.01552476, 0.01457454, 0.01323068, 0.0114736, 0.009963201" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0009284087, -0.0008046012, -0.0006671958, -0.0006083261, -0.0005696597, -0.0005490046, -0.0005408413", \
            "-0.001263625, -0.001114029, -0.0008797518, -0.000745, -0.0006411937, -0.000580109, -0.0005545193", \
            "-0.001476676, -0.001382277, -0.001160602, -0.0009718246, -0.0007816601, -0.0006466665, -0.0005841005", \
            "-0.001265754, -0.001311896, -0.00128031, -0.001165774, -0.000964813, -0.0007562009, -0.0006372897", \
            "0.0002874756, -5.818242e-05, -0.0005721979, -0.0008151993, -0.0009011147, -0.0008070155, -0.0006806541", \
            "0.003681707, 0.00303446, 0.001790057, 0.0008363623, 2.671555e-06, -0.0004332963, -0.0005329689", \
            "0.007373957, 0.006533536, 0.004778529, 0.003214056, 0.001492458, 0.0003140039, -0.0001741965" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_buf_x2) {
    area : 7.992 ;
    cell_leakage_power : 0.7569278 ;
    leakage_power () {
      when : "!A" ;
      value : 1.009029 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5048261 ;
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
      capacitance : 0.002834712 ;
      rise_capacitance : 0.002834191 ;
      fall_capacitance : 0.002834712 ;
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
            "0.05242857, 0.05680712, 0.06801141, 0.08294029, 0.1172784, 0.208987, 0.4222017", \
            "0.05957789, 0.06394914, 0.07512679, 0.09002904, 0.1243969, 0.216162, 0.4293948", \
            "0.07775459, 0.08207026, 0.09311089, 0.1079274, 0.1422935, 0.2342151, 0.4475758", \
            "0.1064189, 0.1113798, 0.1232578, 0.1384667, 0.1730988, 0.2650373, 0.4784952", \
            "0.1416227, 0.1481827, 0.1628156, 0.179468, 0.2145748, 0.3065728, 0.5202981", \
            "0.1687591, 0.1768387, 0.1952679, 0.2152803, 0.252684, 0.3446915, 0.5581285", \
            "0.181682, 0.1906576, 0.211742, 0.2348499, 0.2757347, 0.3687453, 0.5821149" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0162764, 0.02060448, 0.03359683, 0.05354656, 0.1037258, 0.2427154, 0.5678244", \
            "0.01625498, 0.02060631, 0.03359527, 0.05354638, 0.1037243, 0.2427149, 0.5678242", \
            "0.01669087, 0.02091778, 0.03382787, 0.05367804, 0.1037562, 0.2427174, 0.567824", \
            "0.02121727, 0.0250987, 0.03690087, 0.05579899, 0.1047412, 0.2428837, 0.5678248", \
            "0.02955005, 0.034026, 0.04506126, 0.06167501, 0.1074493, 0.2439953, 0.5683938", \
            "0.03861565, 0.04430424, 0.05720939, 0.07290871, 0.1141231, 0.2456049, 0.5691961", \
            "0.04571944, 0.05223281, 0.06716271, 0.08385159, 0.1226476, 0.2488213, 0.5700904" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.06906618, 0.07322727, 0.08303593, 0.09453805, 0.1174644, 0.1716374, 0.2927234", \
            "0.07596917, 0.0801091, 0.08988631, 0.1013856, 0.1243311, 0.1785203, 0.2996136", \
            "0.09516736, 0.09927076, 0.1089819, 0.1204718, 0.1434655, 0.1977234, 0.3188578", \
            "0.1352658, 0.1398638, 0.1505114, 0.1628114, 0.186691, 0.2413641, 0.3625537", \
            "0.1936418, 0.199484, 0.2129731, 0.2279265, 0.2550681, 0.3128423, 0.4354636", \
            "0.2538322, 0.2607801, 0.2770231, 0.2952245, 0.3272144, 0.3893501, 0.5128989", \
            "0.2993801, 0.3070281, 0.3250242, 0.3453597, 0.381212, 0.4477108, 0.5728128" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0152801, 0.01822357, 0.02578248, 0.03600976, 0.0598713, 0.1257783, 0.2852719", \
            "0.01529073, 0.01822707, 0.02577525, 0.03601369, 0.05988219, 0.125774, 0.2852715", \
            "0.01535752, 0.01825104, 0.02585036, 0.03609428, 0.05991089, 0.1257823, 0.2852704", \
            "0.01906296, 0.02194712, 0.02933419, 0.03913524, 0.06192583, 0.1264309, 0.2853495", \
            "0.02801698, 0.031366, 0.03941481, 0.04907538, 0.07070623, 0.1323796, 0.2878835", \
            "0.03777819, 0.04164438, 0.05104753, 0.06194716, 0.08329755, 0.1407418, 0.2914917", \
            "0.0452065, 0.04933768, 0.05956126, 0.07155793, 0.09392962, 0.1490327, 0.294892" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01104629, 0.01117497, 0.01149691, 0.01179875, 0.0120915, 0.01224949, 0.012295", \
            "0.01080548, 0.01093178, 0.01123622, 0.01152329, 0.01183287, 0.01202455, 0.01208013", \
            "0.0105289, 0.01060498, 0.0108093, 0.01103697, 0.01135396, 0.01164494, 0.01177639", \
            "0.010593, 0.01060321, 0.01067753, 0.01080757, 0.01105708, 0.01138534, 0.01160506", \
            "0.01178145, 0.01171587, 0.01163356, 0.01161904, 0.01170435, 0.0119406, 0.01218443", \
            "0.01483785, 0.01468348, 0.01443022, 0.01423699, 0.01406006, 0.01405168, 0.01420131", \
            "0.01849929, 0.01826796, 0.01788644, 0.01756501, 0.01715125, 0.01680913, 0.01677074" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01957527, 0.01972348, 0.02008752, 0.02038816, 0.02066121, 0.02082689, 0.02089256", \
            "0.01928434, 0.01942344, 0.01977017, 0.02007054, 0.02035862, 0.02053827, 0.02060994", \
            "0.01905391, 0.01916085, 0.01944796, 0.01973172, 0.02005859, 0.02030602, 0.0204181", \
            "0.01938249, 0.01940448, 0.01956524, 0.01979013, 0.02012767, 0.02046426, 0.02065071", \
            "0.0213627, 0.02120397, 0.0211089, 0.0211931, 0.02143535, 0.02177497, 0.02201163", \
            "0.02526443, 0.02492016, 0.02446769, 0.02434178, 0.02441811, 0.02466807, 0.0248909", \
            "0.02934646, 0.02888771, 0.02815893, 0.02782372, 0.0277291, 0.02786542, 0.02804033" \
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
