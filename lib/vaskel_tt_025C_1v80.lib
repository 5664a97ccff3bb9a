library (vaskel_tt_025C_1v80) {
  comment : "Vaskel, SKY130 standard cells, corner tt: written by char/write_lib.py from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: the input waveform of a vaskel_inv_x1 stage: stage 5 of a chain of 7, each loaded by the next and 0.006 pF, the first driven by a 0.08 ns ramp; normalised to its 20-80 % time and scaled to the index's slew, trimmed within 0.002 of VDD of the rails, 96 points per edge (char/drive.py); delay from the input's 50 % crossing. Internal energy excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge the input's source delivers over the whole edge, from before it until the input, the output and every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one input state (its when); cell_leakage_power is the mean of those states; max_capacitance is the largest load index at which, and at every smaller one, both output transitions at the largest input slew are within the block's max_transition. A latch (its latch group's enable is its clock pin): the arc from data_in is measured with the enable held high, the rising_edge arc from the enable is its opening edge with data_in steady from before it; the enable's internal_power is its energy when the output does not change (the mean of data_in = output = 0 and 1), data_in's is its energy while the latch is opaque, each a table by the pin's own transition; each edge is measured from a settled state, the stored value set where the latch starts opaque; the leakage states are those of data_in, enable and output that can hold (the output equals data_in while the enable is high)" ;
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
  power_lut_template (vaskel_energy_7) {
    variable_1 : input_transition_time ;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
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
      capacitance : 0.002659544 ;
      rise_capacitance : 0.002659473 ;
      fall_capacitance : 0.002659544 ;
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
            "0.06020597, 0.07474763, 0.1076404, 0.1453417, 0.2209045, 0.4054804, 0.8264786", \
            "0.08682412, 0.1082869, 0.1586924, 0.2153055, 0.3176791, 0.5287837, 0.9596664", \
            "0.1180588, 0.1458135, 0.2124468, 0.2900795, 0.4308248, 0.6967238, 1.169328", \
            "0.1436695, 0.1758067, 0.2533782, 0.3449324, 0.5146419, 0.8316732, 1.357217" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01860374, 0.02744107, 0.05419912, 0.09444099, 0.1929996, 0.461804, 1.08901", \
            "0.02140747, 0.02957906, 0.05533964, 0.09508714, 0.1932327, 0.4618047, 1.08901", \
            "0.03137437, 0.03954165, 0.06332168, 0.1003191, 0.1957781, 0.4626368, 1.08901", \
            "0.05098073, 0.06192358, 0.08822592, 0.1236971, 0.2117754, 0.4694901, 1.091358", \
            "0.08463557, 0.101685, 0.1406432, 0.1842967, 0.273287, 0.5115413, 1.110022", \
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
            "0.007498043, 0.007664574, 0.007889917, 0.008007227, 0.00809421, 0.008144605, 0.008165489", \
            "0.007263054, 0.007368884, 0.007591734, 0.00777166, 0.007950278, 0.008077157, 0.008136172", \
            "0.007315575, 0.007333982, 0.007417253, 0.007539304, 0.007736304, 0.007946426, 0.008071282", \
            "0.00786422, 0.007793918, 0.007689336, 0.007642317, 0.007665987, 0.007811961, 0.007975146", \
            "0.009677539, 0.009471712, 0.009097584, 0.008779989, 0.008398325, 0.008092407, 0.008021124", \
            "0.01309218, 0.01271108, 0.01199708, 0.01136315, 0.01048129, 0.009434513, 0.008695651", \
            "0.016696, 0.01617827, 0.01517011, 0.01426468, 0.0129772, 0.01128972, 0.009836725" \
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
            "0.09713372, 0.1013498, 0.1112819, 0.1229585, 0.1461573, 0.2005484, 0.3217318", \
            "0.1327585, 0.1374141, 0.1482112, 0.1606481, 0.1848195, 0.2400698, 0.3614996", \
            "0.1888651, 0.1946145, 0.2078845, 0.2226022, 0.2494813, 0.3070287, 0.4292471", \
            "0.2476197, 0.2544539, 0.2704214, 0.2882898, 0.3197043, 0.3812759, 0.5046115", \
            "0.2919166, 0.2994475, 0.3171469, 0.3371157, 0.3722912, 0.4379391, 0.5626969" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01521942, 0.0181432, 0.02573071, 0.03597863, 0.05986382, 0.1257769, 0.2852706", \
            "0.01531406, 0.01824725, 0.02583916, 0.03608754, 0.05993421, 0.1257969, 0.2852754", \
            "0.01605563, 0.0189866, 0.026528, 0.03667963, 0.0603649, 0.1260055, 0.2853454", \
            "0.01925222, 0.0222268, 0.02969517, 0.03961944, 0.06277444, 0.1274087, 0.2857828", \
            "0.02724106, 0.03055731, 0.03853306, 0.04821152, 0.06999544, 0.1318556, 0.2877607", \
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
            "0.01955047, 0.01969674, 0.02005782, 0.02035885, 0.02063479, 0.02080249, 0.02086947", \
            "0.01925218, 0.01938325, 0.01972111, 0.0200228, 0.02032037, 0.02051124, 0.02058907", \
            "0.01904911, 0.01914346, 0.01941916, 0.01970351, 0.02003676, 0.02029312, 0.02041034", \
            "0.01936843, 0.01938872, 0.01955178, 0.01977955, 0.0201176, 0.02044976, 0.02063202", \
            "0.02121888, 0.02107535, 0.02100426, 0.02110168, 0.02135397, 0.0216962, 0.02193036", \
            "0.02494425, 0.02461833, 0.02420635, 0.02410694, 0.02420346, 0.02446544, 0.02468906", \
            "0.0288507, 0.02841055, 0.02772951, 0.02743378, 0.02737198, 0.02753088, 0.0277129" \
          ) ;
        }
      }
    }
  }
  cell (vaskel_latch_x1) {
    area : 15.984 ;
    cell_leakage_power : 0.7504407 ;
    leakage_power () {
      when : "!CLK&!D&!Q" ;
      value : 0.5276132 ;
    }
    leakage_power () {
      when : "!CLK&!D&Q" ;
      value : 0.505098 ;
    }
    leakage_power () {
      when : "!CLK&D&!Q" ;
      value : 1.536393 ;
    }
    leakage_power () {
      when : "!CLK&D&Q" ;
      value : 0.5096918 ;
    }
    leakage_power () {
      when : "CLK&!D&!Q" ;
      value : 0.7219404 ;
    }
    leakage_power () {
      when : "CLK&D&Q" ;
      value : 0.7019077 ;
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
      capacitance : 0.004009054 ;
      rise_capacitance : 0.004009054 ;
      fall_capacitance : 0.004007565 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-0.000351975, -0.0005446385, -0.0007816244, -0.0008992145, -0.0005115293, 0.000755869, 0.002323296") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.01326388, 0.01300098, 0.01286046, 0.01300164, 0.01377068, 0.01536293, 0.01711049") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.002542194 ;
      rise_capacitance : 0.002542194 ;
      fall_capacitance : 0.002541613 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-0.0003100018, -0.000612702, -0.0008448932, -0.0007503015, 0.0004192146, 0.003140498, 0.006152072") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.008228441, 0.008010258, 0.008039124, 0.008513039, 0.01011314, 0.01314009, 0.01633892") ;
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
            "0.08779713, 0.09750433, 0.1214731, 0.1526031, 0.2223223, 0.4038024, 0.8221044", \
            "0.09816433, 0.1078505, 0.1317508, 0.1628413, 0.2325766, 0.4140914, 0.8324103", \
            "0.1188005, 0.1286037, 0.1526624, 0.1838509, 0.2537237, 0.4353365, 0.8537097", \
            "0.1515369, 0.1618046, 0.186449, 0.2179582, 0.2881453, 0.4702289, 0.8887737", \
            "0.1950691, 0.2071602, 0.2342103, 0.2668534, 0.3376427, 0.5202261, 0.9393913", \
            "0.2241508, 0.2386752, 0.2708102, 0.3064809, 0.3788999, 0.5619879, 0.9814352", \
            "0.2310788, 0.2470584, 0.2832644, 0.3227894, 0.3979167, 0.5815914, 1.000843" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02992561, 0.03887264, 0.06478343, 0.1033728, 0.1994341, 0.4639512, 1.0878", \
            "0.02994478, 0.03893537, 0.0648268, 0.1033941, 0.1994274, 0.4639408, 1.087799", \
            "0.03096287, 0.03985974, 0.06565768, 0.1040164, 0.1997199, 0.4639723, 1.087799", \
            "0.03412585, 0.04271054, 0.06782182, 0.1056471, 0.2008097, 0.4645541, 1.087927", \
            "0.04239538, 0.05107618, 0.0745143, 0.1102171, 0.2031968, 0.4657979, 1.088772", \
            "0.05232891, 0.06289886, 0.08709069, 0.1200835, 0.2082653, 0.4675454, 1.089662", \
            "0.05956636, 0.07164376, 0.09855531, 0.1311205, 0.2150693, 0.469343, 1.090062" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1241911, 0.1340442, 0.1571573, 0.1845605, 0.2368766, 0.3493872, 0.5920695", \
            "0.1350102, 0.1448584, 0.1679555, 0.1953422, 0.2476524, 0.3601698, 0.602859", \
            "0.1578216, 0.167561, 0.1904815, 0.2177544, 0.26999, 0.3824969, 0.6252008", \
            "0.1932557, 0.2028851, 0.2256275, 0.2527551, 0.3048298, 0.4171288, 0.6597084", \
            "0.2401855, 0.2498066, 0.272523, 0.2996239, 0.3516427, 0.4638126, 0.7060859", \
            "0.2812768, 0.2909286, 0.3137212, 0.3409139, 0.393049, 0.5053491, 0.7475488", \
            "0.3059164, 0.3156186, 0.3385322, 0.3658472, 0.4181389, 0.5306426, 0.772984" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.03097336, 0.03817459, 0.05664701, 0.08014727, 0.1270931, 0.2514384, 0.5630596", \
            "0.03091171, 0.03813811, 0.05662789, 0.08012743, 0.1270944, 0.2514378, 0.5630585", \
            "0.03039465, 0.03764651, 0.05624997, 0.07986722, 0.1269509, 0.2513924, 0.5630514", \
            "0.02991191, 0.03719527, 0.05582473, 0.07948259, 0.1265685, 0.2510158, 0.5628602", \
            "0.02984929, 0.03713127, 0.055772, 0.07941856, 0.1264356, 0.2506834, 0.5622436", \
            "0.03013498, 0.03740618, 0.0560889, 0.07971234, 0.1267126, 0.2508263, 0.5619901", \
            "0.03057791, 0.03787123, 0.05651963, 0.08010967, 0.1270796, 0.2511514, 0.5621276" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01882583, 0.01888668, 0.01908246, 0.01929366, 0.01952561, 0.01968539, 0.01975376", \
            "0.01859152, 0.0186456, 0.01882116, 0.0190203, 0.01925842, 0.01943204, 0.01950596", \
            "0.01825014, 0.01828371, 0.01841405, 0.018581, 0.01881714, 0.01902167, 0.0191148", \
            "0.01802537, 0.01802456, 0.01808552, 0.01819772, 0.01840027, 0.01863339, 0.01876281", \
            "0.01848032, 0.01843076, 0.01839676, 0.01842525, 0.01854159, 0.01875388, 0.01892516", \
            "0.02022107, 0.02011919, 0.01999023, 0.01993023, 0.01993634, 0.02006789, 0.02023724", \
            "0.02238253, 0.02223797, 0.02203535, 0.02190732, 0.02182185, 0.02186768, 0.02200605" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02411713, 0.02412157, 0.024253, 0.02441832, 0.02462239, 0.02478889, 0.02487186", \
            "0.02406637, 0.02407354, 0.02420457, 0.02436465, 0.02456462, 0.02473247, 0.02481811", \
            "0.0240376, 0.02404872, 0.02417908, 0.02433307, 0.02452879, 0.02470168, 0.02479428", \
            "0.02420827, 0.02422255, 0.02435226, 0.02450089, 0.02469164, 0.02486863, 0.02496935", \
            "0.02504669, 0.02505989, 0.02518555, 0.02532801, 0.02551208, 0.02568998, 0.02579744", \
            "0.02685956, 0.02686514, 0.02697999, 0.02711834, 0.02729948, 0.02747969, 0.02759482", \
            "0.02894095, 0.02893715, 0.0290394, 0.02917333, 0.0293547, 0.02953914, 0.02966088" \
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
            "0.1022915, 0.1119235, 0.1357053, 0.1666954, 0.2365221, 0.4179314, 0.8362974", \
            "0.1122694, 0.1218962, 0.1456545, 0.1766246, 0.2464507, 0.4278809, 0.8462618", \
            "0.1324358, 0.1421642, 0.1660507, 0.1970715, 0.2669422, 0.4484281, 0.8668566", \
            "0.1667326, 0.1768204, 0.2012458, 0.2325872, 0.3027114, 0.4844038, 0.9029325", \
            "0.2208253, 0.232066, 0.258266, 0.2906788, 0.3615473, 0.5435259, 0.962264", \
            "0.2747213, 0.2880117, 0.3178086, 0.3524795, 0.42497, 0.6073581, 1.02615", \
            "0.3099969, 0.3249043, 0.3583725, 0.3958372, 0.4705661, 0.653744, 1.072526" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.03009665, 0.0390143, 0.06485943, 0.1035695, 0.1995024, 0.4638197, 1.087794", \
            "0.03010036, 0.03903256, 0.06488385, 0.103589, 0.1995092, 0.46382, 1.087794", \
            "0.03070724, 0.03961132, 0.06539003, 0.1039549, 0.1996676, 0.4638377, 1.087793", \
            "0.03257601, 0.04151176, 0.06708014, 0.1052777, 0.2004298, 0.464099, 1.08783", \
            "0.03821555, 0.04718662, 0.07205215, 0.1091424, 0.2026091, 0.4648194, 1.088097", \
            "0.04692708, 0.0567847, 0.08139743, 0.1166276, 0.2068811, 0.4661174, 1.088474", \
            "0.054024, 0.06514293, 0.09097749, 0.1252681, 0.2123342, 0.4679504, 1.08889" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1281032, 0.1380649, 0.1613874, 0.1888936, 0.2413571, 0.3538487, 0.5965061", \
            "0.1361653, 0.1461206, 0.1694366, 0.1969484, 0.2494253, 0.3619267, 0.6045886", \
            "0.1555243, 0.1654843, 0.188822, 0.2163975, 0.2689878, 0.3815801, 0.6242687", \
            "0.1942177, 0.2044331, 0.2282915, 0.2563485, 0.3094887, 0.4224656, 0.6652805", \
            "0.2617394, 0.272939, 0.2988767, 0.3289446, 0.3845951, 0.4996285, 0.7431547", \
            "0.3354017, 0.3483553, 0.3780187, 0.4117368, 0.4721201, 0.5911979, 0.8361612", \
            "0.3887061, 0.4032018, 0.4362876, 0.4735327, 0.5386113, 0.6618637, 0.9082746" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0313481, 0.03849497, 0.05682807, 0.08030506, 0.1272724, 0.2514716, 0.5630548", \
            "0.03137637, 0.03851788, 0.0568536, 0.08032749, 0.1272789, 0.2514723, 0.5630549", \
            "0.03159767, 0.03876234, 0.05710953, 0.08057087, 0.1274534, 0.2515462, 0.5630672", \
            "0.03326612, 0.04047456, 0.05886341, 0.08213896, 0.1285542, 0.2520233, 0.5632091", \
            "0.03893669, 0.04642598, 0.06528613, 0.08858218, 0.1340142, 0.2551785, 0.5642661", \
            "0.04922801, 0.05718784, 0.0769475, 0.100556, 0.1446598, 0.261712, 0.5668001", \
            "0.05847235, 0.06705514, 0.08803815, 0.1122658, 0.1554093, 0.2685706, 0.5693565" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02121998, 0.02126209, 0.02140998, 0.02158453, 0.02180667, 0.0219903, 0.02208139", \
            "0.0210551, 0.02109506, 0.02123508, 0.0214023, 0.0216235, 0.02181351, 0.02190914", \
            "0.02089779, 0.02092741, 0.02104165, 0.02118634, 0.02139838, 0.02160416, 0.02171547", \
            "0.02084716, 0.02085319, 0.02091637, 0.021018, 0.02119888, 0.02142029, 0.02156111", \
            "0.02140667, 0.0213704, 0.02134836, 0.02137779, 0.02148506, 0.02168293, 0.02185377", \
            "0.02321932, 0.02313778, 0.0230284, 0.02297806, 0.02298663, 0.02311296, 0.02327905", \
            "0.02557782, 0.02546102, 0.02528821, 0.02517835, 0.0251077, 0.02515733, 0.02529632" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02919977, 0.02921169, 0.02937531, 0.02956107, 0.02976541, 0.02991521, 0.0299849", \
            "0.02903987, 0.02904897, 0.02920709, 0.02939167, 0.02959884, 0.02975261, 0.02982446", \
            "0.02892443, 0.02892225, 0.02905681, 0.02923189, 0.02944559, 0.02961516, 0.02969731", \
            "0.02909539, 0.02906057, 0.02913763, 0.02928134, 0.02949574, 0.02969538, 0.02980174", \
            "0.03036061, 0.03024896, 0.03020249, 0.03027222, 0.03044554, 0.03066207, 0.03080195", \
            "0.03324461, 0.03302201, 0.03279346, 0.0327541, 0.03283656, 0.03301957, 0.03317124", \
            "0.03644228, 0.03613245, 0.03573954, 0.03559969, 0.03559557, 0.03572703, 0.03587117" \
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
