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
      capacitance : 0.002618831 ;
      rise_capacitance : 0.002618831 ;
      fall_capacitance : 0.002618802 ;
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
            "0.02666998, 0.03431604, 0.05610998, 0.08811024, 0.1657517, 0.3769716, 0.8695454", \
            "0.03458878, 0.04263252, 0.06506594, 0.09757175, 0.1754583, 0.3868567, 0.8795152", \
            "0.04974676, 0.06021766, 0.08616768, 0.1203319, 0.1996688, 0.4116677, 0.9044747", \
            "0.07095906, 0.08734583, 0.1243456, 0.1671479, 0.2541516, 0.4704522, 0.9645388", \
            "0.09603664, 0.122645, 0.182434, 0.2473505, 0.3640033, 0.6070031, 1.111791", \
            "0.1152803, 0.1518232, 0.2365416, 0.3302392, 0.4930987, 0.7970558, 1.343221", \
            "0.125294, 0.1686092, 0.2704883, 0.3854629, 0.587147, 0.9508154, 1.554172" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02254143, 0.03287736, 0.06397286, 0.1107667, 0.2251922, 0.5372549, 1.265397", \
            "0.02492615, 0.03463959, 0.06501163, 0.1112941, 0.2252859, 0.5372553, 1.265397", \
            "0.03516339, 0.04451058, 0.07234849, 0.1160203, 0.2275522, 0.5377836, 1.265397", \
            "0.05808492, 0.06948193, 0.09843965, 0.1393151, 0.2425865, 0.5439554, 1.267068", \
            "0.09972271, 0.118315, 0.1589648, 0.2055922, 0.3060618, 0.584224, 1.284063", \
            "0.1496842, 0.1768865, 0.2372556, 0.3011301, 0.4171193, 0.689119, 1.34724", \
            "0.1915606, 0.2244132, 0.2996707, 0.3803059, 0.5182206, 0.8029432, 1.439623" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02270425, 0.02801864, 0.04306852, 0.06521285, 0.1190424, 0.265594, 0.6074223", \
            "0.03115737, 0.03759238, 0.05443159, 0.07741138, 0.1314495, 0.2780739, 0.6199337", \
            "0.04528213, 0.05432268, 0.07614573, 0.103205, 0.1615531, 0.3093824, 0.6512578", \
            "0.06642545, 0.0801118, 0.1117914, 0.1484166, 0.2196694, 0.3813371, 0.7266853", \
            "0.09815511, 0.1195985, 0.1685896, 0.2234218, 0.3235038, 0.5246964, 0.9050727", \
            "0.1315227, 0.1617769, 0.230667, 0.3072987, 0.4444122, 0.704667, 1.150173", \
            "0.1557646, 0.1926097, 0.27675, 0.370215, 0.5368652, 0.847193, 1.355755" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01415522, 0.02045883, 0.03974232, 0.06898202, 0.1406037, 0.3359525, 0.7917675", \
            "0.01739394, 0.02375732, 0.04245583, 0.07053282, 0.1408944, 0.3359538, 0.7917667", \
            "0.02583459, 0.03299432, 0.05244455, 0.08029132, 0.1477641, 0.3374217, 0.7917672", \
            "0.04246454, 0.0519191, 0.0752315, 0.1053795, 0.1734504, 0.3561463, 0.7965463", \
            "0.07471107, 0.08853115, 0.1207875, 0.1589773, 0.236318, 0.4223113, 0.8467189", \
            "0.1187195, 0.1376623, 0.1810213, 0.230618, 0.3250406, 0.5301557, 0.9582825", \
            "0.1575661, 0.1805937, 0.2327771, 0.2916804, 0.4012235, 0.6277575, 1.07037" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.006216325, 0.006315696, 0.006435089, 0.006491925, 0.006532141, 0.006554612, 0.006563447", \
            "0.005992664, 0.006087399, 0.006253077, 0.006363824, 0.006459925, 0.006521805, 0.006548838", \
            "0.00591202, 0.005956948, 0.006070806, 0.006187064, 0.006330736, 0.006453256, 0.006516612", \
            "0.006069293, 0.006058134, 0.006063389, 0.006102265, 0.006200959, 0.006348565, 0.006457383", \
            "0.006768312, 0.00668477, 0.006537068, 0.00642732, 0.006332715, 0.006326298, 0.006402249", \
            "0.008170755, 0.007999735, 0.007677219, 0.007394267, 0.007032349, 0.006685742, 0.006528129", \
            "0.009687317, 0.009442902, 0.008973175, 0.008550033, 0.007967888, 0.007297823, 0.006842544" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0005112032, -0.0004299457, -0.0003415927, -0.0003042907, -0.0002798714, -0.0002672331, -0.0002632738", \
            "-0.0007726004, -0.0006550485, -0.0004856877, -0.0003942288, -0.0003259619, -0.0002868253, -0.0002715609", \
            "-0.0009990533, -0.0008999519, -0.0007039047, -0.0005576763, -0.0004218757, -0.0003308337, -0.0002907736", \
            "-0.001030078, -0.0009966482, -0.0008833795, -0.0007497725, -0.0005716351, -0.000412575, -0.0003292888", \
            "-0.0005533973, -0.0006381159, -0.0007313413, -0.0007395674, -0.0006624689, -0.0005061243, -0.0003832834", \
            "0.0006781118, 0.0004457777, 5.639862e-05, -0.0001977182, -0.0003909318, -0.0004319491, -0.0003696248", \
            "0.002098685, 0.001755558, 0.001117796, 0.000626998, 0.0001401478, -0.000174197, -0.0002570404" \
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
      capacitance : 0.002793254 ;
      rise_capacitance : 0.002793254 ;
      fall_capacitance : 0.002793237 ;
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
            "0.07238105, 0.07763509, 0.09097964, 0.1085226, 0.1484761, 0.2546909, 0.5012266", \
            "0.0839277, 0.08918239, 0.102508, 0.1200364, 0.1600283, 0.2663179, 0.5128871", \
            "0.107195, 0.112624, 0.1261841, 0.1438384, 0.1839558, 0.2904097, 0.5370746", \
            "0.1466858, 0.1527351, 0.1672129, 0.1853638, 0.2257333, 0.3323742, 0.5792655", \
            "0.209888, 0.2176226, 0.2348608, 0.2546548, 0.2959649, 0.402695, 0.6498002", \
            "0.2781795, 0.2879781, 0.3095704, 0.3326986, 0.3764718, 0.4835719, 0.7306661", \
            "0.3285558, 0.3398091, 0.3648368, 0.3913296, 0.4383317, 0.5464743, 0.7936338" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02018008, 0.02504418, 0.0393706, 0.06140458, 0.1172331, 0.2727338, 0.6368008", \
            "0.02044231, 0.02529058, 0.03953814, 0.06149004, 0.117256, 0.272734, 0.6368006", \
            "0.02185535, 0.02661969, 0.0406263, 0.06226889, 0.117629, 0.2728218, 0.6368019", \
            "0.02592646, 0.03046117, 0.0437419, 0.06451471, 0.1187369, 0.2732353, 0.6369865", \
            "0.03488763, 0.03967352, 0.05200777, 0.07078749, 0.12197, 0.2742568, 0.6375801", \
            "0.04579091, 0.05168535, 0.0649211, 0.08212933, 0.1287151, 0.2763242, 0.6384428", \
            "0.05417428, 0.06111328, 0.07608286, 0.09330717, 0.1367102, 0.2792851, 0.6394866" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.08944572, 0.09476794, 0.1075557, 0.1228512, 0.1539525, 0.2294796, 0.4008662", \
            "0.09836502, 0.103683, 0.1164664, 0.1317766, 0.1629154, 0.2384735, 0.4098719", \
            "0.1200476, 0.1254006, 0.1382544, 0.1536698, 0.1849946, 0.2607485, 0.4322202", \
            "0.1619515, 0.1677022, 0.1813285, 0.1974538, 0.2297044, 0.3061807, 0.4778433", \
            "0.2292731, 0.2362583, 0.25229, 0.270494, 0.3053607, 0.3840458, 0.5565476", \
            "0.2943773, 0.3030334, 0.322743, 0.3443885, 0.3834768, 0.4658746, 0.6393868", \
            "0.3361591, 0.3459678, 0.3684053, 0.3929826, 0.4360969, 0.5222334, 0.6968671" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01889571, 0.02278026, 0.03302466, 0.04711765, 0.08067547, 0.1746833, 0.4009159", \
            "0.01899502, 0.02287875, 0.033103, 0.04718315, 0.0807044, 0.1746862, 0.4009146", \
            "0.01953613, 0.02344013, 0.03365194, 0.04767491, 0.0810483, 0.1748543, 0.4009546", \
            "0.02230761, 0.02625392, 0.03649166, 0.05035897, 0.08317269, 0.1758656, 0.4012237", \
            "0.03021472, 0.03442215, 0.04472007, 0.05825957, 0.08991312, 0.1799178, 0.4029066", \
            "0.04135304, 0.04623529, 0.05754616, 0.07108713, 0.1012327, 0.1870683, 0.4059571", \
            "0.04997956, 0.0554212, 0.0679797, 0.08228845, 0.1118963, 0.1943547, 0.408966" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.009276107, 0.009400291, 0.009702057, 0.009990997, 0.01030281, 0.01051367, 0.0105991", \
            "0.009082664, 0.009193274, 0.009465035, 0.009740294, 0.01006917, 0.01031277, 0.01041238", \
            "0.008812599, 0.008895299, 0.009108338, 0.009343251, 0.009671272, 0.009974758, 0.01012087", \
            "0.008649232, 0.008694203, 0.008828844, 0.009001006, 0.009286335, 0.009628228, 0.009845243", \
            "0.008970558, 0.008971972, 0.009012492, 0.009098647, 0.009292381, 0.009607326, 0.009880954", \
            "0.01006478, 0.01002654, 0.009984366, 0.009989497, 0.01007755, 0.01031056, 0.01058518", \
            "0.01142463, 0.01135533, 0.01125526, 0.0112047, 0.01121372, 0.01136758, 0.01161412" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01573166, 0.01589132, 0.01627014, 0.0166039, 0.01693819, 0.01716092, 0.01725549", \
            "0.01550464, 0.01565585, 0.0160194, 0.0163515, 0.0166982, 0.01693532, 0.01703612", \
            "0.01525074, 0.01537574, 0.01568816, 0.01599911, 0.01636806, 0.01665891, 0.01679465", \
            "0.01517862, 0.01525917, 0.01548797, 0.01575012, 0.01612315, 0.01649265, 0.01670035", \
            "0.01573856, 0.01574716, 0.01584973, 0.01602281, 0.01633994, 0.01675274, 0.01704808", \
            "0.01719706, 0.01711689, 0.01707135, 0.0171395, 0.017358, 0.01773838, 0.01807634", \
            "0.01883369, 0.01868639, 0.01852009, 0.01850334, 0.01863735, 0.01896511, 0.01930703" \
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
