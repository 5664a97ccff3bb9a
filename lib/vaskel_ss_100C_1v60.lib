library (vaskel_ss_100C_1v60) {
  comment : "Vaskel, SKY130 standard cells, corner ss: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition" ;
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
      capacitance : 0.002620642 ;
      rise_capacitance : 0.002619058 ;
      fall_capacitance : 0.002620642 ;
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
            "0.02583114, 0.03342589, 0.05522273, 0.0872099, 0.1648365, 0.3760447, 0.8686142", \
            "0.03321612, 0.04072976, 0.06269607, 0.09492603, 0.1728044, 0.384189, 0.8768384", \
            "0.05057275, 0.06036006, 0.08269139, 0.1148573, 0.1929154, 0.4045557, 0.8973579", \
            "0.0726422, 0.08945947, 0.125999, 0.1644938, 0.2421637, 0.4537633, 0.9467049", \
            "0.09788889, 0.1253607, 0.1870569, 0.2529033, 0.3634391, 0.5783322, 1.070701", \
            "0.1170265, 0.1545864, 0.2419318, 0.3386552, 0.5041894, 0.7868085, 1.278988", \
            "0.1267864, 0.1712344, 0.2760233, 0.3946767, 0.6022986, 0.9603773, 1.488775" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02233661, 0.03274198, 0.06394921, 0.1107675, 0.2251928, 0.5372543, 1.265396", \
            "0.02258849, 0.03274194, 0.06395285, 0.1107639, 0.2251905, 0.5372544, 1.265396", \
            "0.03465471, 0.04107506, 0.06630005, 0.1107675, 0.2251914, 0.5372543, 1.265396", \
            "0.05999843, 0.07085528, 0.09456597, 0.1271871, 0.2274023, 0.5372544, 1.265396", \
            "0.1033698, 0.122583, 0.1632703, 0.2051956, 0.282788, 0.5456899, 1.265396", \
            "0.1551394, 0.1832734, 0.2457191, 0.3102092, 0.415556, 0.631537, 1.272467", \
            "0.198736, 0.2325838, 0.3104666, 0.3935867, 0.5289786, 0.7592331, 1.326272" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02076095, 0.02599042, 0.04103547, 0.06318924, 0.1170242, 0.2635791, 0.6054087", \
            "0.02850306, 0.03382143, 0.04913509, 0.07147975, 0.1254762, 0.2721312, 0.6140038", \
            "0.04458745, 0.05251435, 0.07002242, 0.09247117, 0.1466614, 0.2934837, 0.6354405", \
            "0.06743491, 0.08064244, 0.1099505, 0.1414239, 0.1980378, 0.3449075, 0.6869446", \
            "0.1010514, 0.1227285, 0.1711568, 0.2234651, 0.3131885, 0.4744716, 0.8161169", \
            "0.1360889, 0.1671586, 0.2370922, 0.3132456, 0.4446546, 0.6748986, 1.032579", \
            "0.1614611, 0.1995044, 0.2856692, 0.3800439, 0.5437697, 0.8315695, 1.250286" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01373247, 0.02018985, 0.0396888, 0.06898355, 0.1406096, 0.3359534, 0.7917669", \
            "0.01425718, 0.02025614, 0.03970236, 0.06898162, 0.1406054, 0.3359522, 0.7917664", \
            "0.02368596, 0.02882067, 0.04326657, 0.06957609, 0.1406094, 0.3359531, 0.7917669", \
            "0.04208976, 0.05015811, 0.06821092, 0.08872811, 0.1463617, 0.3359531, 0.7917669", \
            "0.07725757, 0.09019451, 0.1188524, 0.1500802, 0.2056827, 0.3547784, 0.7917661", \
            "0.1250067, 0.1435473, 0.1845246, 0.2289386, 0.3066567, 0.4505525, 0.8168939", \
            "0.1671914, 0.1900805, 0.2407322, 0.2954754, 0.3908946, 0.5641817, 0.8887105" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.006237302, 0.006337649, 0.006454213, 0.006507342, 0.006543922, 0.006564077, 0.006571986", \
            "0.005997162, 0.006096635, 0.006267827, 0.006377679, 0.006469413, 0.00652668, 0.006551293", \
            "0.005911406, 0.005957041, 0.006077049, 0.006199252, 0.006344188, 0.006461417, 0.006519825", \
            "0.006077059, 0.006063802, 0.006066996, 0.006108111, 0.006213821, 0.006363078, 0.006466077", \
            "0.00680814, 0.006719764, 0.006563625, 0.006447462, 0.00634842, 0.006345334, 0.006420448", \
            "0.008272685, 0.008092839, 0.007754268, 0.007457962, 0.007079093, 0.006718377, 0.006557261", \
            "0.009855269, 0.009599198, 0.009106471, 0.008663753, 0.008055851, 0.007356581, 0.006885348" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.00051057, -0.0004279853, -0.000336985, -0.000298064, -0.0002725938, -0.0002593511, -0.0002551393", \
            "-0.0007888761, -0.0006693109, -0.0004932904, -0.0003967127, -0.000324479, -0.0002830951, -0.0002668725", \
            "-0.001017363, -0.0009212624, -0.0007230715, -0.0005707899, -0.0004278355, -0.0003312337, -0.000288565", \
            "-0.001032766, -0.001006176, -0.0009024318, -0.0007702081, -0.000586494, -0.0004190867, -0.0003306212", \
            "-0.0005134609, -0.0006089714, -0.0007209879, -0.0007434602, -0.0006768131, -0.0005189889, -0.0003903188", \
            "0.0008004344, 0.0005497295, 0.0001265901, -0.000153275, -0.0003756398, -0.0004374438, -0.0003786308", \
            "0.002309109, 0.001942894, 0.00125779, 0.0007279292, 0.0001970105, -0.0001586776, -0.0002600841" \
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
      capacitance : 0.002795011 ;
      rise_capacitance : 0.002793528 ;
      fall_capacitance : 0.002795011 ;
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
            "0.07035489, 0.07561321, 0.08896524, 0.1065112, 0.146459, 0.2526631, 0.4991925", \
            "0.07831957, 0.08357132, 0.09690736, 0.1144442, 0.154414, 0.2606479, 0.5071766", \
            "0.09901029, 0.1042148, 0.1174242, 0.1348681, 0.1748275, 0.2811971, 0.5278333", \
            "0.1431087, 0.1487651, 0.1625927, 0.1803098, 0.2202585, 0.3266992, 0.5735176", \
            "0.2119839, 0.219507, 0.2362874, 0.2557334, 0.2967742, 0.4036096, 0.6504649", \
            "0.2848231, 0.2946307, 0.3161924, 0.3392219, 0.3828196, 0.4898162, 0.7370312", \
            "0.3380299, 0.349412, 0.374724, 0.4014395, 0.4485761, 0.5566418, 0.8037192" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02024221, 0.02508945, 0.03938448, 0.06140425, 0.1172301, 0.2727329, 0.6368003", \
            "0.02026145, 0.02508845, 0.03939852, 0.0613972, 0.1172344, 0.2727333, 0.6367995", \
            "0.02027048, 0.02515172, 0.03947731, 0.06146707, 0.117252, 0.2727333, 0.6367994", \
            "0.02392616, 0.02844217, 0.04192816, 0.0629649, 0.1177026, 0.2727528, 0.6367995", \
            "0.03403684, 0.03863819, 0.05083218, 0.06972654, 0.1213679, 0.2740116, 0.6370844", \
            "0.04603501, 0.05188542, 0.06491069, 0.08193469, 0.1284137, 0.2761803, 0.6383219", \
            "0.05511736, 0.06210733, 0.07708762, 0.094161, 0.1371368, 0.2792462, 0.6394407" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0885729, 0.09389073, 0.1066835, 0.1219757, 0.1530743, 0.2285974, 0.3999822", \
            "0.09588289, 0.1011914, 0.1139686, 0.1292671, 0.1603814, 0.2359168, 0.4073044", \
            "0.1157113, 0.1209765, 0.1336683, 0.148931, 0.1800853, 0.2557, 0.4271382", \
            "0.1624035, 0.1679439, 0.181011, 0.1965112, 0.2279456, 0.3038137, 0.475393", \
            "0.234468, 0.2415148, 0.257644, 0.2759009, 0.3107888, 0.3895615, 0.5617651", \
            "0.3008952, 0.3097142, 0.3298096, 0.3518426, 0.3914162, 0.4742329, 0.6480314", \
            "0.3430383, 0.3530311, 0.3759107, 0.4009929, 0.4448552, 0.5317047, 0.706615" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01896679, 0.02282321, 0.0330408, 0.04713772, 0.08068517, 0.1746791, 0.4009142", \
            "0.01896843, 0.02284756, 0.03306854, 0.04714653, 0.08068387, 0.1746791, 0.4009141", \
            "0.01900349, 0.02288898, 0.03314117, 0.04723664, 0.08072297, 0.1746893, 0.4009139", \
            "0.02127801, 0.02502812, 0.03487313, 0.04846467, 0.08135655, 0.1748465, 0.4009251", \
            "0.03069418, 0.03487869, 0.04510874, 0.05852113, 0.09001245, 0.1799134, 0.4022326", \
            "0.04256003, 0.04751124, 0.058979, 0.0725509, 0.1025242, 0.1879172, 0.4067862", \
            "0.05147026, 0.0570153, 0.06980011, 0.08429627, 0.1138732, 0.1957475, 0.4096943" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.009271555, 0.00939677, 0.009702942, 0.009994577, 0.01030445, 0.01051111, 0.01059472", \
            "0.009076307, 0.009199973, 0.009497836, 0.009785257, 0.01010554, 0.01032484, 0.01040815", \
            "0.008791103, 0.008893228, 0.009135749, 0.009381089, 0.009700713, 0.009979772, 0.01010767", \
            "0.008608131, 0.008660133, 0.008806781, 0.008985247, 0.009271096, 0.00960727, 0.0098207", \
            "0.008972971, 0.008975297, 0.009016642, 0.009102375, 0.009293293, 0.009603937, 0.00987795", \
            "0.01015883, 0.01011844, 0.01007098, 0.01007029, 0.01014906, 0.01037132, 0.01064216", \
            "0.01161828, 0.01154461, 0.01143595, 0.01137649, 0.01137162, 0.01150866, 0.01174602" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01576627, 0.01592667, 0.01630595, 0.01663954, 0.01697267, 0.01719408, 0.01728802", \
            "0.01554178, 0.01569827, 0.01607064, 0.01640447, 0.01674491, 0.0169723, 0.01706728", \
            "0.01530117, 0.01543586, 0.01575933, 0.01606736, 0.01642248, 0.01669494, 0.01681972", \
            "0.01518024, 0.0152644, 0.01549595, 0.01575762, 0.01612951, 0.01650007, 0.01670958", \
            "0.01578201, 0.015786, 0.01588039, 0.01604698, 0.0163586, 0.01677223, 0.01707285", \
            "0.01732151, 0.01723185, 0.01716993, 0.01722669, 0.01743406, 0.01780874, 0.01814906", \
            "0.01903513, 0.01887633, 0.01868837, 0.01865638, 0.01877538, 0.01909317, 0.01943227" \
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
