library (vaskel_ss_100C_1v60) {
  comment : "Vaskel, SKY130 standard cells, corner ss: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 48 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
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
    cell_leakage_power : 1.414917 ;
    leakage_power () {
      when : "!A" ;
      value : 0.006868395 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.822966 ;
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
      capacitance : 0.002618886 ;
      rise_capacitance : 0.00261857 ;
      fall_capacitance : 0.002618886 ;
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
            "0.02666695, 0.03430159, 0.05609577, 0.08809661, 0.1657384, 0.3769584, 0.8695321", \
            "0.0345918, 0.04263701, 0.06507659, 0.09753934, 0.1754265, 0.3868242, 0.8794827", \
            "0.04974996, 0.06022309, 0.08617839, 0.1203488, 0.1996535, 0.4115827, 0.9043902", \
            "0.07095759, 0.08734957, 0.1243575, 0.1671673, 0.2541829, 0.4704597, 0.964329", \
            "0.09597553, 0.1225926, 0.1824439, 0.2473729, 0.3640482, 0.6070778, 1.111892", \
            "0.115152, 0.1516943, 0.236438, 0.3302511, 0.4931432, 0.7971554, 1.343407", \
            "0.1251184, 0.1684169, 0.2703062, 0.3853375, 0.5871787, 0.9509269, 1.554367" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02252857, 0.03286405, 0.06397155, 0.110767, 0.2251928, 0.5372543, 1.265397", \
            "0.02493182, 0.03465552, 0.06499296, 0.1112558, 0.2252686, 0.5372541, 1.265397", \
            "0.0351792, 0.04452298, 0.07237221, 0.116042, 0.227462, 0.537688, 1.265397", \
            "0.0581231, 0.06953239, 0.09846184, 0.1393301, 0.2426312, 0.543741, 1.266801", \
            "0.09973969, 0.1183892, 0.1590528, 0.2056711, 0.3061101, 0.5843269, 1.283551", \
            "0.1496199, 0.1768568, 0.2373869, 0.3012891, 0.4172726, 0.6892231, 1.347454", \
            "0.1914498, 0.2243196, 0.2997062, 0.3805197, 0.5184706, 0.8030875, 1.439871" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0227089, 0.02802708, 0.04307224, 0.0652153, 0.1190449, 0.2655961, 0.6074243", \
            "0.03116301, 0.03760126, 0.05444746, 0.07743149, 0.1314623, 0.2780866, 0.6199463", \
            "0.04530721, 0.05434458, 0.07616692, 0.1032356, 0.161601, 0.3094183, 0.6512937", \
            "0.06647214, 0.0801625, 0.1118543, 0.1484732, 0.2197323, 0.3814508, 0.7267767", \
            "0.09826945, 0.1197121, 0.1687155, 0.2235588, 0.3236554, 0.5248449, 0.9053536", \
            "0.1317606, 0.1619915, 0.2309019, 0.3075316, 0.4446899, 0.7049635, 1.150518", \
            "0.1560567, 0.1929639, 0.2770786, 0.3705595, 0.5372555, 0.8476722, 1.356184" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01415572, 0.02046262, 0.03974909, 0.06899039, 0.1406052, 0.3359538, 0.7917672", \
            "0.01740048, 0.02376716, 0.04246958, 0.07053436, 0.1408894, 0.3359534, 0.7917666", \
            "0.02584541, 0.03300879, 0.052456, 0.08031538, 0.1477813, 0.3374149, 0.7917672", \
            "0.04248457, 0.05193329, 0.07524213, 0.105392, 0.1734853, 0.3562126, 0.7965276", \
            "0.07473309, 0.08853512, 0.1208125, 0.1590181, 0.236331, 0.422388, 0.8469394", \
            "0.1186868, 0.1376927, 0.1810305, 0.2306949, 0.3251229, 0.5301535, 0.9584886", \
            "0.1575884, 0.1805383, 0.2328273, 0.2917158, 0.4013188, 0.6278166, 1.070456" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.006216552, 0.006315886, 0.006435327, 0.006492141, 0.006532337, 0.006554894, 0.0065638", \
            "0.0059929, 0.006087695, 0.006253304, 0.006363941, 0.006459981, 0.006521925, 0.00654902", \
            "0.005912175, 0.005957037, 0.006070753, 0.006186925, 0.006330578, 0.006453175, 0.006516596", \
            "0.006069382, 0.006058196, 0.006063356, 0.006102159, 0.006200874, 0.006348561, 0.006457459", \
            "0.006768327, 0.006684748, 0.006536999, 0.006427276, 0.006332707, 0.00632634, 0.006402357", \
            "0.008170689, 0.007999672, 0.007677157, 0.007394193, 0.007032304, 0.006685733, 0.006528177", \
            "0.009687133, 0.009442796, 0.008973109, 0.008549957, 0.007967793, 0.007297775, 0.00684257" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0005113419, -0.0004300029, -0.0003416568, -0.0003043572, -0.0002799886, -0.0002673545, -0.0002634044", \
            "-0.0007723618, -0.0006548217, -0.0004854687, -0.000394029, -0.0003256922, -0.0002865896, -0.0002712978", \
            "-0.0009988, -0.000899688, -0.000703694, -0.0005574336, -0.0004215887, -0.0003305098, -0.0002904335", \
            "-0.001030221, -0.0009968607, -0.0008836591, -0.0007500442, -0.0005718684, -0.0004127495, -0.0003294309", \
            "-0.0005529898, -0.0006377763, -0.000731194, -0.0007395573, -0.0006625431, -0.0005062043, -0.0003833397", \
            "0.0006792252, 0.0004468004, 5.719130e-05, -0.0001971762, -0.0003906861, -0.0004318871, -0.0003696199", \
            "0.002100402, 0.001757255, 0.001119283, 0.0006281835, 0.0001408747, -0.0001738688, -0.0002568913" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_buf_x2) {
    area : 7.992 ;
    cell_leakage_power : 4.240797 ;
    leakage_power () {
      when : "!A" ;
      value : 5.648256 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.833339 ;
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
      capacitance : 0.002793295 ;
      rise_capacitance : 0.002792978 ;
      fall_capacitance : 0.002793295 ;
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
            "0.07238526, 0.07763858, 0.09098562, 0.1085293, 0.14848, 0.2546947, 0.5012295", \
            "0.08394572, 0.08920216, 0.1025299, 0.1200549, 0.1600466, 0.2663361, 0.5129046", \
            "0.1072211, 0.1126534, 0.126215, 0.143868, 0.1839851, 0.2904389, 0.5371034", \
            "0.1467459, 0.1527949, 0.1672739, 0.1854256, 0.2257924, 0.3324332, 0.5793261", \
            "0.2100126, 0.2177532, 0.2349941, 0.2547921, 0.2961041, 0.4028322, 0.6499369", \
            "0.2784165, 0.2882178, 0.3098085, 0.3329385, 0.3767164, 0.4838168, 0.7309117", \
            "0.3289108, 0.3401673, 0.3651936, 0.391683, 0.4386918, 0.5468343, 0.793994" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02018522, 0.02507464, 0.03937281, 0.06140774, 0.117233, 0.2727329, 0.6368011", \
            "0.02046528, 0.02531145, 0.03954635, 0.06149359, 0.1172563, 0.2727339, 0.636801", \
            "0.02189644, 0.02662092, 0.04063864, 0.06227433, 0.1176367, 0.2728191, 0.6368018", \
            "0.02596047, 0.03047543, 0.04374812, 0.06451447, 0.1187363, 0.2732348, 0.6369863", \
            "0.03490793, 0.03968361, 0.05203731, 0.07079746, 0.1219765, 0.2742568, 0.6375792", \
            "0.04579034, 0.05171351, 0.06492572, 0.08213433, 0.1287173, 0.2763272, 0.6384432", \
            "0.05421235, 0.06113961, 0.07610003, 0.09331448, 0.1367201, 0.2792871, 0.6394885" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.08943236, 0.09475104, 0.1075427, 0.1228379, 0.153939, 0.2294653, 0.4008516", \
            "0.09835776, 0.1036724, 0.1164528, 0.1317611, 0.1628986, 0.2384558, 0.4098539", \
            "0.1200587, 0.1254101, 0.1382681, 0.1536835, 0.1850126, 0.2607646, 0.4322331", \
            "0.1619681, 0.167718, 0.1813445, 0.1974725, 0.2297226, 0.306199, 0.4778685", \
            "0.2292862, 0.2362671, 0.252302, 0.2705116, 0.3053804, 0.3840664, 0.5565692", \
            "0.2943068, 0.3029707, 0.3227, 0.3443584, 0.3834583, 0.4658621, 0.6393741", \
            "0.335986, 0.3457988, 0.3682378, 0.3928263, 0.4359576, 0.5221222, 0.6967613" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01890061, 0.02279103, 0.03303676, 0.04712122, 0.0806735, 0.1746801, 0.4009155", \
            "0.01898704, 0.02287457, 0.0331104, 0.04718294, 0.08071098, 0.1746854, 0.400916", \
            "0.01954931, 0.02346075, 0.03366166, 0.04769683, 0.08105526, 0.1748502, 0.4009496", \
            "0.02232728, 0.02627153, 0.03650462, 0.05036549, 0.08317655, 0.1758667, 0.4012246", \
            "0.03022, 0.03442473, 0.04472827, 0.05827733, 0.0899192, 0.1799193, 0.4029063", \
            "0.04140161, 0.04629387, 0.0576002, 0.07113594, 0.1012643, 0.1870815, 0.4059607", \
            "0.04999614, 0.05544036, 0.06801172, 0.0823223, 0.1119444, 0.1943978, 0.4089795" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.00927606, 0.009400269, 0.009701725, 0.009990561, 0.01030223, 0.01051289, 0.01059845", \
            "0.009082685, 0.009193271, 0.009465055, 0.00974013, 0.01006902, 0.01031255, 0.01041234", \
            "0.008812896, 0.008895596, 0.009108461, 0.009343235, 0.009671099, 0.009974409, 0.01012065", \
            "0.008648877, 0.008693864, 0.008828623, 0.009000583, 0.009285612, 0.009627408, 0.009844608", \
            "0.008970801, 0.0089722, 0.009012392, 0.009098484, 0.009292069, 0.009607028, 0.009880808", \
            "0.01006578, 0.01002749, 0.009985181, 0.009990228, 0.01007825, 0.01031132, 0.01058608", \
            "0.01142622, 0.01135687, 0.01125677, 0.01120625, 0.01121533, 0.01136927, 0.01161592" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01573189, 0.01589189, 0.01627053, 0.01660423, 0.01693857, 0.01716129, 0.01725585", \
            "0.01550477, 0.01565568, 0.01601954, 0.01635182, 0.01669823, 0.01693555, 0.01703636", \
            "0.01525096, 0.01537578, 0.01568806, 0.01599891, 0.01636787, 0.01665877, 0.01679456", \
            "0.01517846, 0.01525901, 0.01548785, 0.01574994, 0.01612292, 0.01649253, 0.01670024", \
            "0.01573848, 0.01574707, 0.01584958, 0.01602257, 0.01633962, 0.01675248, 0.0170479", \
            "0.01719822, 0.01711775, 0.01707184, 0.01713979, 0.01735818, 0.01773844, 0.01807636", \
            "0.01883426, 0.01868684, 0.01852036, 0.01850354, 0.0186375, 0.01896523, 0.01930712" \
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
