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
    cell_leakage_power : 1.4149 ;
    leakage_power () {
      when : "!A" ;
      value : 0.006868409 ;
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
      capacitance : 0.002619839 ;
      rise_capacitance : 0.002619242 ;
      fall_capacitance : 0.002619839 ;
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
            "0.02795409, 0.03621696, 0.05967467, 0.09400397, 0.1772603, 0.4037506, 0.9319442", \
            "0.0351134, 0.04329025, 0.06695989, 0.1015541, 0.1850759, 0.4117474, 0.9400227", \
            "0.05265776, 0.06286208, 0.08655763, 0.121123, 0.204861, 0.4318069, 0.960241", \
            "0.07513734, 0.09244852, 0.1301716, 0.1700491, 0.253339, 0.4802898, 1.008882", \
            "0.1010327, 0.1291026, 0.1923128, 0.2600169, 0.3742499, 0.6030463, 1.131111", \
            "0.1209633, 0.1591871, 0.2483224, 0.3473356, 0.5174287, 0.8097446, 1.33645", \
            "0.1313675, 0.1765314, 0.2832726, 0.4044881, 0.6172932, 0.9862781, 1.543291" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02445718, 0.03563789, 0.06927865, 0.1198207, 0.2434042, 0.5804605, 1.366933", \
            "0.02441389, 0.03560819, 0.0692781, 0.119823, 0.2434035, 0.5804596, 1.366933", \
            "0.03589658, 0.04319205, 0.07111255, 0.1198192, 0.2434045, 0.5804599, 1.366933", \
            "0.06167308, 0.07309091, 0.0981759, 0.1347273, 0.2449026, 0.5804595, 1.366933", \
            "0.1053128, 0.1251156, 0.1674919, 0.2118345, 0.2970675, 0.5868268, 1.366931", \
            "0.1574831, 0.186252, 0.2505322, 0.3175605, 0.4287218, 0.6672332, 1.37128", \
            "0.201411, 0.2359296, 0.3157582, 0.401567, 0.5429437, 0.7903435, 1.419048" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02214383, 0.02774223, 0.04367601, 0.06704952, 0.1237996, 0.278249, 0.6384748", \
            "0.02977974, 0.03549072, 0.05171373, 0.07528806, 0.132201, 0.2867495, 0.6470173", \
            "0.04626158, 0.05441904, 0.07244022, 0.09614799, 0.1532741, 0.3079979, 0.6683515", \
            "0.06960193, 0.08312188, 0.11313, 0.1453872, 0.2043649, 0.359169, 0.7196133", \
            "0.1038856, 0.1259688, 0.175395, 0.2288877, 0.3208115, 0.4880539, 0.8481633", \
            "0.1395883, 0.1711574, 0.2423616, 0.3200812, 0.454486, 0.6905187, 1.063529", \
            "0.1654255, 0.2040428, 0.2916724, 0.387868, 0.5551355, 0.8498803, 1.280063" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01488547, 0.02174101, 0.04245255, 0.07356449, 0.1496167, 0.3570413, 0.8410417", \
            "0.01514786, 0.02171218, 0.04246458, 0.07355776, 0.1496146, 0.3570416, 0.8410419", \
            "0.02452266, 0.02975119, 0.04555238, 0.07393103, 0.149617, 0.3570415, 0.8410414", \
            "0.04326068, 0.0515102, 0.07024825, 0.09205209, 0.1545279, 0.3570414, 0.841042", \
            "0.07895501, 0.09215853, 0.1215717, 0.1538618, 0.2120305, 0.3736677, 0.8410415", \
            "0.1273161, 0.146188, 0.1880955, 0.2337405, 0.3141593, 0.4659902, 0.8624222", \
            "0.1699671, 0.1932493, 0.2449603, 0.3010816, 0.3994318, 0.5798453, 0.9304167" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.006226952, 0.00633402, 0.006453238, 0.006505634, 0.006540978, 0.006560164, 0.006567548", \
            "0.005999427, 0.006103339, 0.006278113, 0.006386995, 0.006475844, 0.006530347, 0.006553467", \
            "0.005911786, 0.005960446, 0.006087046, 0.006212541, 0.006356831, 0.006470304, 0.006525797", \
            "0.006073531, 0.00606078, 0.006067685, 0.006114381, 0.006226351, 0.006376165, 0.006475872", \
            "0.006794805, 0.006705562, 0.00655023, 0.006437356, 0.006346559, 0.006354558, 0.006432681", \
            "0.008239782, 0.008058994, 0.007720467, 0.007426329, 0.007054333, 0.006709161, 0.006562718", \
            "0.009800184, 0.00954383, 0.009051741, 0.008611267, 0.008009366, 0.007326783, 0.006877672" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0005139591, -0.0004283725, -0.0003380833, -0.0003008023, -0.0002767366, -0.0002643845, -0.0002606697", \
            "-0.0007810039, -0.0006592935, -0.0004847612, -0.0003918135, -0.0003233774, -0.0002845806, -0.0002696414", \
            "-0.00100915, -0.0009099757, -0.0007094135, -0.0005592539, -0.0004210145, -0.0003294041, -0.0002894483", \
            "-0.001030367, -0.001001813, -0.0008926514, -0.0007569947, -0.0005742266, -0.0004124263, -0.0003285701", \
            "-0.0005246968, -0.0006181498, -0.0007248623, -0.0007412801, -0.0006671278, -0.0005080148, -0.0003838424", \
            "0.0007640004, 0.000516674, 0.0001010539, -0.0001708258, -0.000381251, -0.0004310149, -0.0003703455", \
            "0.00224659, 0.001884869, 0.001209181, 0.0006894352, 0.0001741143, -0.0001626824, -0.0002544583" \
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
      value : 5.64822 ;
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
      capacitance : 0.002794156 ;
      rise_capacitance : 0.002793628 ;
      fall_capacitance : 0.002794156 ;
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
            "0.07536239, 0.08122472, 0.09597099, 0.1151716, 0.1585663, 0.2737623, 0.5414295", \
            "0.08326135, 0.0891197, 0.1038469, 0.1230483, 0.1664852, 0.2817189, 0.5493845", \
            "0.1038451, 0.1096548, 0.124267, 0.1433869, 0.1868499, 0.302232, 0.5699893", \
            "0.1483205, 0.1544857, 0.1696104, 0.1889408, 0.2324444, 0.3479615, 0.6159031", \
            "0.2182973, 0.2262092, 0.2440223, 0.2649893, 0.3096114, 0.4257059, 0.6936479", \
            "0.2922765, 0.3024484, 0.3249195, 0.349195, 0.3961057, 0.5122824, 0.7807521", \
            "0.3462897, 0.3580044, 0.3841854, 0.4120158, 0.4620823, 0.5790804, 0.8472778" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02276701, 0.02816868, 0.04427937, 0.06885872, 0.1308116, 0.3034237, 0.7079673", \
            "0.02276053, 0.02819554, 0.04429585, 0.068858, 0.1308073, 0.3034253, 0.707967", \
            "0.02277591, 0.02824293, 0.04436079, 0.06890995, 0.1308209, 0.3034258, 0.7079667", \
            "0.02597708, 0.03119285, 0.04650417, 0.07021875, 0.1312099, 0.3034491, 0.7079668", \
            "0.03599361, 0.04101605, 0.05491817, 0.07658591, 0.1347984, 0.3047041, 0.7081817", \
            "0.04794239, 0.05415108, 0.06855236, 0.08811227, 0.1412418, 0.3067172, 0.7094205", \
            "0.05695181, 0.06430415, 0.08051985, 0.09980173, 0.1492251, 0.30931, 0.7104137" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.09534378, 0.1010854, 0.1148045, 0.1311368, 0.1642495, 0.2442269, 0.4251143", \
            "0.1025349, 0.1082639, 0.1219673, 0.1383127, 0.1714491, 0.2514421, 0.432333", \
            "0.1220758, 0.1277595, 0.1413797, 0.1577044, 0.1908893, 0.2709555, 0.4518856", \
            "0.1687509, 0.1746138, 0.1884452, 0.2049436, 0.238389, 0.3187048, 0.4997632", \
            "0.241927, 0.2492019, 0.2659678, 0.2851057, 0.3219023, 0.4052087, 0.5868314", \
            "0.3098266, 0.3188455, 0.3394708, 0.3622247, 0.4035001, 0.4906686, 0.6741421", \
            "0.3530492, 0.3632244, 0.3866243, 0.4123907, 0.4577863, 0.5487906, 0.7332397" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02130412, 0.02544205, 0.03644183, 0.05164854, 0.08763885, 0.1879375, 0.4294803", \
            "0.02129463, 0.02544731, 0.03644655, 0.05165024, 0.08763423, 0.187936, 0.4294802", \
            "0.02132915, 0.02547515, 0.03651786, 0.05169617, 0.08766674, 0.1879389, 0.4294796", \
            "0.02324592, 0.02725392, 0.03787411, 0.05265093, 0.08815144, 0.1880669, 0.4294903", \
            "0.03275109, 0.03706484, 0.04792336, 0.06243189, 0.09654317, 0.1930485, 0.430735", \
            "0.04494023, 0.04994479, 0.06177505, 0.07618649, 0.1086281, 0.2009058, 0.4354492", \
            "0.05410463, 0.05967787, 0.07274505, 0.08788076, 0.1196607, 0.2083828, 0.4382524" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.00917418, 0.009288636, 0.009561952, 0.009806259, 0.01003645, 0.01016244, 0.01020177", \
            "0.008998918, 0.009111932, 0.009378819, 0.009622439, 0.00986747, 0.01000659, 0.01004501", \
            "0.008741751, 0.008838194, 0.009059498, 0.009272277, 0.009528654, 0.009724269, 0.009796241", \
            "0.008580536, 0.008627404, 0.008760402, 0.008918908, 0.009160761, 0.009421718, 0.009567697", \
            "0.008947743, 0.008943486, 0.008972733, 0.009045156, 0.00920745, 0.009457633, 0.009658966", \
            "0.01011049, 0.01005965, 0.009992951, 0.009973803, 0.01002198, 0.01018867, 0.01038428", \
            "0.01153721, 0.01145013, 0.01131397, 0.01122527, 0.01117151, 0.01123448, 0.01138696" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01563311, 0.01577242, 0.01609779, 0.01636757, 0.01661681, 0.01676939, 0.01683045", \
            "0.01544472, 0.01558013, 0.01590086, 0.01617418, 0.01643298, 0.01659179, 0.01665348", \
            "0.01523461, 0.01535297, 0.01563582, 0.01589553, 0.01617449, 0.01637003, 0.01645226", \
            "0.01513955, 0.01521266, 0.01541825, 0.01564651, 0.0159551, 0.01623895, 0.01638675", \
            "0.01574881, 0.01574541, 0.01582283, 0.01596845, 0.01623463, 0.01656378, 0.01678227", \
            "0.01726977, 0.01717591, 0.01710285, 0.01714487, 0.01731832, 0.01761587, 0.01785961", \
            "0.0189529, 0.01879187, 0.01859597, 0.01855166, 0.01864094, 0.01888579, 0.0191203" \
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
