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
      capacitance : 0.002661203 ;
      rise_capacitance : 0.002659667 ;
      fall_capacitance : 0.002661203 ;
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
            "0.01967641, 0.02570177, 0.04294897, 0.06811097, 0.1289326, 0.2941639, 0.679367", \
            "0.02719638, 0.03293234, 0.05004006, 0.07534329, 0.1364186, 0.3018732, 0.6871888", \
            "0.04105907, 0.05003588, 0.06970315, 0.09462208, 0.1556079, 0.3212453, 0.706734", \
            "0.05909362, 0.073598, 0.1058775, 0.1405425, 0.2033681, 0.368438, 0.7538833", \
            "0.08567839, 0.1070994, 0.1574036, 0.2136631, 0.3112995, 0.4891558, 0.8730453", \
            "0.1170012, 0.1447308, 0.2112198, 0.2886627, 0.4285499, 0.6783281, 1.074624", \
            "0.1428421, 0.1749006, 0.2523177, 0.3436067, 0.5128671, 0.8225996, 1.278645" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01650806, 0.02468977, 0.04918312, 0.08592998, 0.1757617, 0.4207517, 0.9923937", \
            "0.0182499, 0.02524213, 0.04918418, 0.08592359, 0.1757618, 0.4207507, 0.9923939", \
            "0.03072454, 0.03709311, 0.05467935, 0.08711108, 0.17576, 0.4207518, 0.9923933", \
            "0.05125579, 0.06179776, 0.08461813, 0.1102192, 0.1831647, 0.42075, 0.9923939", \
            "0.08582874, 0.10279, 0.1410984, 0.1814071, 0.2504188, 0.4426857, 0.9923941", \
            "0.1323086, 0.1539809, 0.2069257, 0.2666423, 0.3675806, 0.5491157, 1.020804", \
            "0.1754032, 0.199572, 0.2607743, 0.3333237, 0.4607854, 0.6794199, 1.100939" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01415186, 0.01761284, 0.02755566, 0.04214879, 0.07757223, 0.1739601, 0.3987606", \
            "0.02068402, 0.0247794, 0.0348407, 0.04954762, 0.08508131, 0.1815435, 0.4063769", \
            "0.02931563, 0.03631507, 0.05175908, 0.06843521, 0.1039801, 0.200509, 0.4253853", \
            "0.0382698, 0.04948942, 0.07461253, 0.1018742, 0.1490663, 0.2463524, 0.4711283", \
            "0.04434017, 0.06192092, 0.1016513, 0.1454248, 0.2220154, 0.3584225, 0.586273", \
            "0.04038367, 0.06474332, 0.120271, 0.1818944, 0.2909498, 0.4873031, 0.778513", \
            "0.03019365, 0.05937613, 0.1265274, 0.2014917, 0.3347647, 0.5768166, 0.9370468" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.008538854, 0.01273392, 0.02533963, 0.04434839, 0.09079346, 0.2175128, 0.5132", \
            "0.01128113, 0.01440989, 0.02558802, 0.04434666, 0.09079521, 0.2175141, 0.5132002", \
            "0.02029138, 0.02477012, 0.03482682, 0.049005, 0.0911417, 0.2175155, 0.5131998", \
            "0.03615262, 0.04318961, 0.05888332, 0.0761105, 0.1091405, 0.2193698, 0.5132002", \
            "0.06748744, 0.07817796, 0.1024202, 0.1293962, 0.1771036, 0.2687426, 0.5204321", \
            "0.1124858, 0.1270125, 0.1602318, 0.1973788, 0.2641887, 0.3866786, 0.5975727", \
            "0.1543419, 0.171401, 0.2112443, 0.2559443, 0.3365444, 0.4859161, 0.7151625" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.007514815, 0.007676542, 0.007900121, 0.008016651, 0.008102478, 0.008152101, 0.008172887", \
            "0.007260967, 0.007361716, 0.007582266, 0.007763983, 0.007944704, 0.008072496, 0.008131893", \
            "0.007329577, 0.007342192, 0.007414371, 0.007530835, 0.007727343, 0.007938608, 0.008063593", \
            "0.007922443, 0.007847019, 0.007729137, 0.007667515, 0.007674266, 0.007810608, 0.007969715", \
            "0.00986591, 0.009650052, 0.009254987, 0.008915744, 0.008498183, 0.008145059, 0.008042216", \
            "0.01352758, 0.01312578, 0.01237006, 0.01169933, 0.01076336, 0.009631611, 0.008806132", \
            "0.01739129, 0.01684614, 0.0157774, 0.01481661, 0.01345426, 0.01165554, 0.01007126" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "-0.0009288386, -0.0008090703, -0.0006691553, -0.0006065207, -0.0005646671, -0.0005421884, -0.0005332785", \
            "-0.001280467, -0.001133342, -0.0008965243, -0.0007563627, -0.0006456694, -0.0005792653, -0.0005511395", \
            "-0.001488575, -0.001398928, -0.001183461, -0.0009937273, -0.000796057, -0.0006520396, -0.0005842219", \
            "-0.001255309, -0.001308014, -0.001289158, -0.001183856, -0.0009861449, -0.0007701458, -0.0006431425", \
            "0.0003649245, 8.610630e-06, -0.0005302307, -0.0007956844, -0.000904551, -0.0008226711, -0.000693059", \
            "0.003872737, 0.003211076, 0.001934627, 0.0009437815, 5.652772e-05, -0.0004233262, -0.0005405279", \
            "0.007678246, 0.006821089, 0.005028833, 0.003422076, 0.001623896, 0.0003652803, -0.0001645847" \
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
      capacitance : 0.002835616 ;
      rise_capacitance : 0.002834104 ;
      fall_capacitance : 0.002835616 ;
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
            "0.04790077, 0.05170558, 0.06157372, 0.07494545, 0.1060647, 0.1891784, 0.3819997", \
            "0.05510672, 0.05890462, 0.06873719, 0.08206655, 0.1131809, 0.1963464, 0.3891963", \
            "0.07319779, 0.07697596, 0.08670035, 0.09990917, 0.1309481, 0.2142286, 0.4072304", \
            "0.1009789, 0.1055492, 0.1162905, 0.1299022, 0.1610425, 0.2442921, 0.4373776", \
            "0.134794, 0.141011, 0.1547801, 0.1701088, 0.2018112, 0.2849177, 0.4782219", \
            "0.1605862, 0.1683608, 0.185999, 0.2049995, 0.2395656, 0.322948, 0.5160109", \
            "0.172558, 0.1812704, 0.2016195, 0.2238137, 0.2624562, 0.3473573, 0.5407897" \
          ) ;
        }
        rise_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01407384, 0.01777742, 0.02896838, 0.0464705, 0.09072954, 0.2130743, 0.4989054", \
            "0.01410011, 0.01778261, 0.02897673, 0.04646372, 0.09072983, 0.2130739, 0.4989051", \
            "0.01476393, 0.0183242, 0.02928606, 0.04663355, 0.09075698, 0.2130731, 0.4989053", \
            "0.01954773, 0.02284118, 0.03268927, 0.04884263, 0.09171092, 0.2132595, 0.498905", \
            "0.02779703, 0.03186918, 0.04142347, 0.05535235, 0.09464002, 0.2142723, 0.4994662", \
            "0.03694334, 0.0422899, 0.05395644, 0.06747713, 0.1023406, 0.2164316, 0.5004034", \
            "0.04411308, 0.05029963, 0.06415594, 0.07904769, 0.1119463, 0.2205902, 0.5019207" \
          ) ;
        }
        cell_fall (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.06317649, 0.06698815, 0.07598564, 0.08656651, 0.1076794, 0.1578482, 0.2706156", \
            "0.07015948, 0.07395327, 0.08291896, 0.09348986, 0.1146133, 0.1647978, 0.2775723", \
            "0.08965436, 0.09340995, 0.1023115, 0.1128619, 0.1340269, 0.1842887, 0.2971145", \
            "0.1290924, 0.1334568, 0.1434731, 0.154922, 0.177116, 0.2278505, 0.3407227", \
            "0.1859244, 0.1915824, 0.2045589, 0.218848, 0.2444555, 0.298315, 0.4124347", \
            "0.2444945, 0.2512791, 0.267032, 0.2845825, 0.3152474, 0.3738124, 0.4890155", \
            "0.2888581, 0.296374, 0.3139315, 0.3336611, 0.368304, 0.4316869, 0.5487739" \
          ) ;
        }
        fall_transition (vaskel_delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01338195, 0.01599088, 0.0228749, 0.03210854, 0.05374463, 0.1140536, 0.260231", \
            "0.01338314, 0.01603602, 0.02288432, 0.03211579, 0.05374607, 0.1140578, 0.2602315", \
            "0.01345878, 0.01615812, 0.02302778, 0.03225757, 0.05381325, 0.1140713, 0.2602304", \
            "0.01741235, 0.0201641, 0.02683482, 0.03565434, 0.05619186, 0.1148483, 0.2603074", \
            "0.02603195, 0.02934019, 0.03701326, 0.04591888, 0.06529978, 0.120822, 0.2627845", \
            "0.03546714, 0.03927619, 0.04840214, 0.05877974, 0.07836225, 0.1297497, 0.2664428", \
            "0.04275732, 0.04684579, 0.05684818, 0.06841496, 0.08938472, 0.1387963, 0.2703228" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01118806, 0.01133587, 0.01171872, 0.01211539, 0.01257839, 0.01291601, 0.01306058", \
            "0.01090941, 0.01105255, 0.01140972, 0.01177764, 0.01224004, 0.01261385, 0.01277785", \
            "0.01058616, 0.01067188, 0.01090853, 0.0111873, 0.01161655, 0.01208389, 0.0123527", \
            "0.01063403, 0.01065409, 0.01074945, 0.0109085, 0.01122837, 0.01170102, 0.01207374", \
            "0.01187143, 0.01182269, 0.01176969, 0.01178167, 0.01191482, 0.01225931, 0.01265802", \
            "0.01508153, 0.01495696, 0.01476931, 0.0146491, 0.01458642, 0.01472451, 0.01504219", \
            "0.01889625, 0.01869836, 0.01839943, 0.01818547, 0.01797722, 0.01793495, 0.01814121" \
          ) ;
        }
        fall_power (vaskel_energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5, 1, 1.5") ;
          index_2 ("0.0005, 0.0015, 0.0045, 0.009, 0.02, 0.05, 0.12") ;
          values ( \
            "0.01976362, 0.01994591, 0.0203951, 0.02079815, 0.02120546, 0.02148009, 0.02159895", \
            "0.01940067, 0.01957058, 0.01999576, 0.02038891, 0.02080589, 0.02109736, 0.02122485", \
            "0.01912904, 0.01926007, 0.01960261, 0.01995845, 0.02040332, 0.02078122, 0.02097007", \
            "0.01945106, 0.0194863, 0.01968227, 0.0199536, 0.02038597, 0.02086414, 0.02115872", \
            "0.02148403, 0.02132706, 0.02124553, 0.02135735, 0.02166859, 0.02214896, 0.02253164", \
            "0.02551541, 0.02516868, 0.02471443, 0.0246021, 0.02473112, 0.02511625, 0.02551986", \
            "0.02975435, 0.02929382, 0.02856161, 0.02823439, 0.02819336, 0.02847204, 0.0288551" \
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
