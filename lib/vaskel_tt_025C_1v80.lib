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
    area : 17.5824 ;
    cell_leakage_power : 0.750452 ;
    leakage_power () {
      when : "!CLK&!D&!Q" ;
      value : 0.5276219 ;
    }
    leakage_power () {
      when : "!CLK&!D&Q" ;
      value : 0.5051096 ;
    }
    leakage_power () {
      when : "!CLK&D&!Q" ;
      value : 1.536406 ;
    }
    leakage_power () {
      when : "!CLK&D&Q" ;
      value : 0.5097046 ;
    }
    leakage_power () {
      when : "CLK&!D&!Q" ;
      value : 0.7219519 ;
    }
    leakage_power () {
      when : "CLK&D&Q" ;
      value : 0.7019181 ;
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
      capacitance : 0.003993132 ;
      rise_capacitance : 0.003993132 ;
      fall_capacitance : 0.003991754 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-8.226963e-05, -0.0002743465, -0.0005026215, -0.0006077314, -0.0002033522, 0.001090876, 0.002686509") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.01312753, 0.01287445, 0.01274564, 0.01289563, 0.01367954, 0.01529682, 0.01707203") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.002515072 ;
      rise_capacitance : 0.002515072 ;
      fall_capacitance : 0.002514416 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      related_bias_pin : "VPB VNB" ;
      internal_power () {
        rise_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("-0.0003792682, -0.0006790211, -0.0008916768, -0.0007683868, 0.0004574235, 0.0032619, 0.006356478") ;
        }
        fall_power (vaskel_energy_7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          values ("0.008191704, 0.007990697, 0.008038134, 0.008535332, 0.01019075, 0.01331008, 0.01659914") ;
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
            "0.08461137, 0.09431348, 0.1182475, 0.1493375, 0.2190012, 0.4004409, 0.8187869", \
            "0.09512633, 0.1047995, 0.1286488, 0.1596955, 0.2293801, 0.4108616, 0.8292281", \
            "0.1157615, 0.1255564, 0.1495576, 0.1806963, 0.2505142, 0.4321015, 0.8505269", \
            "0.1482531, 0.1585513, 0.1831656, 0.2146156, 0.2847292, 0.4667703, 0.8853653", \
            "0.1910335, 0.2032234, 0.2303527, 0.2629693, 0.3336782, 0.5162016, 0.9353813", \
            "0.2191468, 0.23373, 0.2659744, 0.3016881, 0.3740545, 0.5570916, 0.9765304", \
            "0.2254327, 0.2413989, 0.2775926, 0.3171412, 0.3922285, 0.5758555, 0.9951002" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02938043, 0.03835344, 0.06433168, 0.1030331, 0.1992583, 0.4640749, 1.088495", \
            "0.02946455, 0.03842574, 0.06437678, 0.1030519, 0.1992476, 0.4640631, 1.088494", \
            "0.0305064, 0.03941972, 0.06521623, 0.1036702, 0.1995284, 0.4640947, 1.088493", \
            "0.03384352, 0.04240293, 0.06745662, 0.1053087, 0.2005799, 0.464642, 1.088614", \
            "0.0422386, 0.05094664, 0.07431925, 0.1099546, 0.2029541, 0.4658376, 1.089405", \
            "0.05188616, 0.06257783, 0.08688974, 0.1198929, 0.2080463, 0.467561, 1.090237", \
            "0.05890809, 0.07102695, 0.09808309, 0.1307559, 0.2148082, 0.4693269, 1.090609" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1205612, 0.1301828, 0.1527122, 0.179466, 0.2307975, 0.3421883, 0.5843309", \
            "0.1314144, 0.141029, 0.1635409, 0.1902762, 0.2416032, 0.3530013, 0.5951508", \
            "0.1542619, 0.163774, 0.1861232, 0.2127558, 0.2640146, 0.3754066, 0.6175713", \
            "0.1896744, 0.1990901, 0.2212779, 0.247785, 0.298906, 0.41011, 0.652162", \
            "0.2369208, 0.2463253, 0.2685048, 0.2949925, 0.3460693, 0.4571658, 0.6989426", \
            "0.2789207, 0.2883643, 0.3106317, 0.3372195, 0.3884147, 0.4996408, 0.7413551", \
            "0.3045174, 0.3140351, 0.3364382, 0.3631574, 0.414511, 0.5259244, 0.767756" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02977067, 0.03683116, 0.05495597, 0.07816732, 0.1249096, 0.2495909, 0.5619543", \
            "0.02970186, 0.0367794, 0.05492686, 0.07815013, 0.1249087, 0.2495878, 0.5619531", \
            "0.02925778, 0.03635792, 0.0545908, 0.07791152, 0.1247753, 0.2495502, 0.5619481", \
            "0.02883009, 0.03593704, 0.05423476, 0.07757561, 0.1244457, 0.2492085, 0.5617735", \
            "0.02880959, 0.03592288, 0.05422444, 0.07754427, 0.1243444, 0.2489143, 0.5612124", \
            "0.02914031, 0.03628452, 0.05456173, 0.07786862, 0.1246207, 0.2490594, 0.5609876", \
            "0.02969256, 0.03679625, 0.05504303, 0.07830222, 0.1249897, 0.2493556, 0.5610985" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01916101, 0.01922921, 0.01944144, 0.01966138, 0.01989301, 0.02004685, 0.02011104", \
            "0.01892314, 0.01898248, 0.01916992, 0.01937698, 0.01961739, 0.01978753, 0.01985838", \
            "0.01858559, 0.01862231, 0.01876033, 0.01893359, 0.01917401, 0.01937822, 0.0194697", \
            "0.01837574, 0.01837676, 0.01844271, 0.01855959, 0.01876677, 0.01900177, 0.01913082", \
            "0.01886017, 0.01881097, 0.01878066, 0.01881318, 0.0189342, 0.01914963, 0.01932145", \
            "0.02064238, 0.02054005, 0.02041388, 0.02035766, 0.02036883, 0.02050494, 0.02067572", \
            "0.02284319, 0.02269762, 0.02249745, 0.0223729, 0.02229257, 0.02234363, 0.02248437" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02431614, 0.02432985, 0.02447267, 0.02464165, 0.02484561, 0.02500992, 0.02509133", \
            "0.02426334, 0.02427976, 0.02442234, 0.02458604, 0.02478588, 0.02495163, 0.02503575", \
            "0.02424768, 0.02426735, 0.02440895, 0.02456656, 0.02476221, 0.02493289, 0.02502385", \
            "0.02444822, 0.02447008, 0.02460996, 0.02476211, 0.02495323, 0.02512812, 0.02522718", \
            "0.02536465, 0.02538444, 0.0255188, 0.0256648, 0.02584944, 0.02602601, 0.02613214", \
            "0.02733659, 0.02734735, 0.02746945, 0.02761071, 0.0277925, 0.02797186, 0.02808591", \
            "0.02957604, 0.02957627, 0.02968445, 0.02982058, 0.03000199, 0.03018464, 0.03030482" \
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
            "0.09974891, 0.10937, 0.1330894, 0.1640309, 0.2338066, 0.4151781, 0.8336042", \
            "0.1097771, 0.119392, 0.1430862, 0.174003, 0.2437776, 0.4251723, 0.8436145", \
            "0.1299643, 0.1396833, 0.1635002, 0.1944598, 0.2642737, 0.445726, 0.8642179", \
            "0.1641887, 0.1742664, 0.1986205, 0.2298921, 0.299944, 0.4815908, 0.9001805", \
            "0.2180062, 0.2292511, 0.2553876, 0.2877203, 0.358499, 0.540413, 0.9591966", \
            "0.2715675, 0.2848732, 0.3146142, 0.3491935, 0.4215694, 0.6038875, 1.022716", \
            "0.3066375, 0.3215596, 0.3549659, 0.3923228, 0.4669104, 0.6500128, 1.068833" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.0297212, 0.0386225, 0.06448236, 0.1032554, 0.1993075, 0.4639193, 1.088487", \
            "0.02974839, 0.03863272, 0.06450022, 0.1032712, 0.199313, 0.4639194, 1.088487", \
            "0.03033491, 0.03923101, 0.06500565, 0.1036267, 0.1994674, 0.4639371, 1.088487", \
            "0.03222813, 0.04114649, 0.06669983, 0.1049459, 0.2002194, 0.464186, 1.088521", \
            "0.0379027, 0.04683869, 0.07166659, 0.1087818, 0.2023535, 0.4648792, 1.088767", \
            "0.04660237, 0.05642179, 0.08096544, 0.1161971, 0.2065716, 0.4661509, 1.089124", \
            "0.05362211, 0.06471871, 0.0904713, 0.124751, 0.2119463, 0.4679588, 1.08953" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.1213328, 0.1310953, 0.1538873, 0.1807797, 0.2322884, 0.3436519, 0.5857636", \
            "0.1295094, 0.1392641, 0.1620484, 0.188948, 0.2404711, 0.3518453, 0.5939619", \
            "0.14891, 0.158669, 0.1814788, 0.2084419, 0.2600774, 0.3715425, 0.6136859", \
            "0.1872729, 0.1973, 0.2206521, 0.2481169, 0.3003192, 0.412167, 0.6544259", \
            "0.2537976, 0.264833, 0.2903232, 0.3198501, 0.3746042, 0.4884723, 0.7313795", \
            "0.3260209, 0.3388334, 0.3681076, 0.4013382, 0.4608719, 0.5787474, 0.8229712", \
            "0.3781846, 0.392543, 0.4252556, 0.4620296, 0.526276, 0.6482872, 0.8938771" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.03027169, 0.0372594, 0.05524082, 0.07843363, 0.125144, 0.249627, 0.5619488", \
            "0.0303001, 0.03728994, 0.05526986, 0.07845239, 0.125149, 0.2496262, 0.5619485", \
            "0.03052407, 0.03754026, 0.05552418, 0.07867497, 0.1253181, 0.2496931, 0.5619574", \
            "0.03222716, 0.03929553, 0.05731638, 0.08029627, 0.126434, 0.2501667, 0.562087", \
            "0.03796236, 0.04531967, 0.06383851, 0.08682348, 0.1319323, 0.2532462, 0.5630652", \
            "0.04823124, 0.05606983, 0.07554079, 0.09885104, 0.1425962, 0.2596607, 0.5654218", \
            "0.05738597, 0.06585931, 0.08658189, 0.1105488, 0.1532938, 0.2664071, 0.5678513" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02128204, 0.02132469, 0.02147574, 0.02165483, 0.02188179, 0.02206823, 0.02216033", \
            "0.02111825, 0.02115874, 0.0213014, 0.0214722, 0.02169794, 0.02189123, 0.02198829", \
            "0.02097522, 0.02100502, 0.02112042, 0.02126709, 0.02148254, 0.02169196, 0.02180533", \
            "0.02095179, 0.02095734, 0.02102026, 0.02112232, 0.02130533, 0.0215289, 0.0216719", \
            "0.02155771, 0.02152038, 0.02149747, 0.02152613, 0.02163374, 0.02183299, 0.02200497", \
            "0.02343115, 0.02334806, 0.02323746, 0.02318637, 0.02319535, 0.02332164, 0.02348827", \
            "0.02585047, 0.02573141, 0.02555657, 0.02544592, 0.02537519, 0.02542523, 0.0255643" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.02899545, 0.02901758, 0.02919814, 0.02938993, 0.02959356, 0.02973932, 0.02980627", \
            "0.02883884, 0.02885755, 0.0290316, 0.02922234, 0.02942947, 0.02957981, 0.02964924", \
            "0.02873595, 0.02874204, 0.02889073, 0.02907208, 0.02928718, 0.02945454, 0.02953481", \
            "0.02893054, 0.02890239, 0.02899141, 0.02914108, 0.02935871, 0.02955705, 0.02966197", \
            "0.03024144, 0.03013484, 0.03009923, 0.0301755, 0.03035343, 0.03057081, 0.03070951", \
            "0.03319884, 0.03298128, 0.03276487, 0.03273348, 0.03282226, 0.03300804, 0.03315932", \
            "0.03647058, 0.03616636, 0.03578745, 0.03565759, 0.03566163, 0.03579781, 0.03594237" \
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
