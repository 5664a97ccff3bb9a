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
    cell_leakage_power : 0.2523098 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0002083646 ;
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
      capacitance : 0.002659543 ;
      rise_capacitance : 0.002659473 ;
      fall_capacitance : 0.002659543 ;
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
            "0.02224239, 0.02895124, 0.04781343, 0.07519281, 0.1413421, 0.3210075, 0.7398367", \
            "0.02931565, 0.03638454, 0.05571187, 0.08353238, 0.1500398, 0.3299348, 0.7488817", \
            "0.04214806, 0.05159798, 0.0744893, 0.1040442, 0.1717134, 0.3524911, 0.7716109", \
            "0.06020597, 0.07474763, 0.1076402, 0.1453417, 0.2209045, 0.4054804, 0.8264786", \
            "0.08682412, 0.1082868, 0.1586924, 0.2153055, 0.3176791, 0.5287837, 0.9596664", \
            "0.1180588, 0.1458135, 0.2124468, 0.2900795, 0.4308248, 0.6967238, 1.169328", \
            "0.1436695, 0.1758067, 0.2533782, 0.3449324, 0.5146419, 0.8316732, 1.357217" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01860374, 0.02744107, 0.05419912, 0.094441, 0.1929996, 0.461804, 1.08901", \
            "0.02140747, 0.02957906, 0.05533964, 0.09508716, 0.1932327, 0.4618047, 1.08901", \
            "0.03137437, 0.03954165, 0.06332198, 0.1003191, 0.1957781, 0.4626368, 1.08901", \
            "0.05098073, 0.06192355, 0.08822593, 0.1236971, 0.2117754, 0.4694901, 1.091358", \
            "0.08463559, 0.101685, 0.1406432, 0.1842967, 0.273287, 0.5115413, 1.110022", \
            "0.1294464, 0.1512648, 0.204595, 0.2651346, 0.3738903, 0.6134602, 1.175885", \
            "0.1707136, 0.1951315, 0.2568344, 0.3299455, 0.4609333, 0.7194438, 1.268753" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0169192, 0.02090285, 0.03173035, 0.04736222, 0.08528805, 0.18848, 0.4291445", \
            "0.02294883, 0.02810716, 0.04099941, 0.05792608, 0.09639613, 0.1996162, 0.4402932", \
            "0.03117466, 0.03874237, 0.05648493, 0.07768957, 0.1215024, 0.2276572, 0.4682872", \
            "0.04030875, 0.0517801, 0.07811857, 0.1080849, 0.1647246, 0.2869565, 0.5356678", \
            "0.0475958, 0.06507228, 0.1051597, 0.1503243, 0.2323803, 0.3929531, 0.6814782", \
            "0.04606649, 0.07006312, 0.1252109, 0.187276, 0.299603, 0.5120516, 0.8644732", \
            "0.03837722, 0.06707382, 0.1334198, 0.2082245, 0.3435173, 0.5978005, 1.007413" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01016056, 0.01455922, 0.0278858, 0.04828206, 0.09855302, 0.2357624, 0.5559075", \
            "0.01356762, 0.01820435, 0.03148123, 0.05093825, 0.09943778, 0.2357596, 0.5559065", \
            "0.02140051, 0.02700053, 0.04158431, 0.06161468, 0.1088023, 0.2392884, 0.5560253", \
            "0.03611983, 0.04388303, 0.06251884, 0.08560798, 0.1353903, 0.2635925, 0.5663491", \
            "0.06510913, 0.07634492, 0.1026809, 0.1335447, 0.1939689, 0.3311269, 0.6295727", \
            "0.1063532, 0.1213403, 0.1562019, 0.1965149, 0.2728057, 0.4318739, 0.7439837", \
            "0.1443558, 0.1619389, 0.2032689, 0.2507206, 0.3396681, 0.519765, 0.8520862" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.007498043, 0.007664574, 0.007889915, 0.008007226, 0.00809421, 0.008144604, 0.008165593", \
            "0.007263054, 0.007368884, 0.007591732, 0.00777166, 0.007950277, 0.008077157, 0.008136278", \
            "0.007315574, 0.00733398, 0.007417253, 0.007539302, 0.007736303, 0.007946426, 0.008071393", \
            "0.00786422, 0.007793925, 0.007689336, 0.007642318, 0.007665988, 0.007811962, 0.007975271", \
            "0.009677539, 0.009471712, 0.009097584, 0.008779989, 0.008398326, 0.008092408, 0.008021286", \
            "0.01309218, 0.01271108, 0.01199708, 0.01136315, 0.01048129, 0.009434513, 0.008695905", \
            "0.016696, 0.01617827, 0.01517011, 0.01426468, 0.0129772, 0.01128972, 0.009837124" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0009124253, -0.0007912391, -0.0006595719, -0.0006044877, -0.0005687254, -0.0005497523, -0.0005423044", \
            "-0.001228405, -0.001079284, -0.000853818, -0.0007278534, -0.0006324365, -0.0005768345, -0.0005536565", \
            "-0.001454039, -0.001351018, -0.001124002, -0.0009406179, -0.0007617184, -0.000637295, -0.0005802149", \
            "-0.00129579, -0.001326194, -0.001269537, -0.001141871, -0.0009392075, -0.0007399769, -0.0006293305", \
            "0.0001014282, -0.0002125165, -0.0006699235, -0.0008739003, -0.0009199266, -0.0008032469, -0.0006746665", \
            "0.003212643, 0.002608867, 0.001461657, 0.0005938901, -0.0001505036, -0.0005048299, -0.0005604044", \
            "0.006617466, 0.005825085, 0.004188424, 0.002747058, 0.001176242, 0.0001321539, -0.0002624685" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_buf_x2) {
    area : 7.992 ;
    cell_leakage_power : 0.7569284 ;
    leakage_power () {
      when : "!A" ;
      value : 1.00903 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.5048268 ;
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
      capacitance : 0.002834017 ;
      rise_capacitance : 0.002834002 ;
      fall_capacitance : 0.002834017 ;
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
            "0.05429992, 0.05867388, 0.06986354, 0.08478963, 0.1191353, 0.2108603, 0.4240828", \
            "0.06407668, 0.068461, 0.07963948, 0.09456289, 0.1289619, 0.2207779, 0.434045", \
            "0.08142318, 0.08596077, 0.09732983, 0.1123359, 0.1468425, 0.2388398, 0.4522032", \
            "0.1069726, 0.1120904, 0.1242103, 0.139552, 0.1741638, 0.2662722, 0.4798532", \
            "0.1402084, 0.1467561, 0.1613842, 0.1780641, 0.2132165, 0.3051748, 0.5188326", \
            "0.1669627, 0.1749215, 0.1930409, 0.212763, 0.2499702, 0.3420077, 0.5554413", \
            "0.1805166, 0.1893356, 0.2099495, 0.232516, 0.2727637, 0.3656469, 0.5791053" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01619381, 0.02054613, 0.03357255, 0.05354333, 0.1037269, 0.2427204, 0.5678257", \
            "0.01655521, 0.0208688, 0.03381067, 0.05368539, 0.1037705, 0.242721, 0.5678262", \
            "0.01801071, 0.02217983, 0.03479359, 0.05436896, 0.1041259, 0.2428398, 0.5678392", \
            "0.02188196, 0.02580874, 0.03753455, 0.05619848, 0.1049656, 0.2431901, 0.5680434", \
            "0.02933594, 0.03382099, 0.04497118, 0.06165695, 0.1074687, 0.2438487, 0.5684861", \
            "0.03766518, 0.04328761, 0.05606171, 0.0718621, 0.1134992, 0.2454768, 0.569036", \
            "0.04424065, 0.05062775, 0.06525352, 0.08178251, 0.1210528, 0.2483195, 0.5699965" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.06976572, 0.07392262, 0.0837229, 0.09522351, 0.1181541, 0.1723302, 0.2934183", \
            "0.07772545, 0.08187309, 0.09167563, 0.1032102, 0.1261975, 0.1804118, 0.3015119", \
            "0.09713372, 0.1013498, 0.111282, 0.1229586, 0.1461573, 0.2005484, 0.3217318", \
            "0.1327585, 0.1374141, 0.1482112, 0.1606481, 0.1848195, 0.2400698, 0.3614996", \
            "0.1888651, 0.1946145, 0.2078845, 0.2226022, 0.2494813, 0.3070288, 0.4292471", \
            "0.2476197, 0.2544539, 0.2704214, 0.2882898, 0.3197043, 0.3812759, 0.5046115", \
            "0.2919166, 0.2994475, 0.3171469, 0.3371157, 0.3722912, 0.4379391, 0.5626969" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01521942, 0.0181432, 0.02573071, 0.03597881, 0.05986382, 0.1257769, 0.2852706", \
            "0.01531406, 0.01824725, 0.02583916, 0.03608758, 0.05993421, 0.1257969, 0.2852754", \
            "0.01605556, 0.018987, 0.02652804, 0.03667965, 0.06036488, 0.1260055, 0.2853454", \
            "0.01925227, 0.02222681, 0.02969518, 0.03961944, 0.06277444, 0.1274087, 0.2857828", \
            "0.02724106, 0.03055731, 0.03853305, 0.04821152, 0.06999544, 0.1318556, 0.2877607", \
            "0.03671847, 0.04051054, 0.04978335, 0.06052111, 0.08179086, 0.1396585, 0.290897", \
            "0.04389109, 0.04795746, 0.05804956, 0.06985946, 0.09199226, 0.1474297, 0.2941533" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01105578, 0.01118268, 0.0114965, 0.01179325, 0.01208981, 0.01225575, 0.01230505", \
            "0.01083931, 0.01094218, 0.01120653, 0.01148019, 0.0118046, 0.01202786, 0.01210346", \
            "0.0105936, 0.01065475, 0.01083597, 0.01105392, 0.01137329, 0.01167489, 0.01181388", \
            "0.01061505, 0.01062205, 0.01069182, 0.0108202, 0.01107134, 0.01140154, 0.01161841", \
            "0.01164588, 0.0115831, 0.01150689, 0.01149856, 0.01159293, 0.0118382, 0.01208316", \
            "0.01440385, 0.01425925, 0.01402383, 0.01384705, 0.01369225, 0.0137009, 0.01385843", \
            "0.01773512, 0.01752048, 0.0171658, 0.01686885, 0.01649368, 0.01618968, 0.01616318" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01955047, 0.01969674, 0.02005781, 0.02035884, 0.02063479, 0.02080249, 0.02086947", \
            "0.01925217, 0.01938324, 0.0197211, 0.0200228, 0.02032037, 0.02051124, 0.02058907", \
            "0.0190491, 0.01914346, 0.01941916, 0.01970351, 0.02003676, 0.02029312, 0.02041034", \
            "0.01936842, 0.01938872, 0.01955178, 0.01977955, 0.02011761, 0.02044976, 0.02063202", \
            "0.02121888, 0.02107535, 0.02100426, 0.02110168, 0.02135397, 0.0216962, 0.02193036", \
            "0.02494425, 0.02461833, 0.02420635, 0.02410694, 0.02420346, 0.02446544, 0.02468906", \
            "0.0288507, 0.02841055, 0.02772951, 0.02743378, 0.02737198, 0.02753088, 0.0277129" \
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
