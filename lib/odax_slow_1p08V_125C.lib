/*
 odax_slow_1p08V_125C: Liberty of the odax cells, written by tcl/odax/char.tcl
 (tclsh bin/odax.tcl char -corner slow -temp 125).
 ngspice on the extracted netlists with parasitics, kit models
 cornerMOSlv.lib mos_ss, VDD 1.08 V, 125 C.
 Input edges: a two-inverter shaping stage's output, time-scaled so that
 its 20-80 % time equals the table slew.  Delays 50 %-50 %, transitions
 20-80 %.  Every output carries the table load during each transient.
 Internal energy of an input edge: VDD times the mean of the charge drawn
 from VDD and the charge given to VSS over the edge's window, less
 VDD*C_load*swing/2 for each output that switches, shared equally by the
 outputs that switch (the kit's tables were found near this convention).
 Leakage: VDD power plus the power of inputs held high, per input state;
 cell_leakage_power is the plain mean.  Input edges that switch no output
 are not simulated; their energy is not in this file (as in the kit's).
 Worst-case delay over all input patterns at slew 0.0966 ns, load 0.0234 pF:
   odax_ha_1: worst-case (greatest) delay 0.3749 ns: inputs AB 11 -> 10, S rise (of 12 output edges: every single-input change from every input pattern, both directions)
   odax_ha_1: least delay 0.2710 ns: inputs AB 11 -> 01, CO fall (of 12 output edges: every single-input change from every input pattern, both directions)
*/
library (odax_slow_1p08V_125C) {
  comment : "odax datapath cells for ihp-sg13g2, slow corner (mos_ss), 1.08 V, 125 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (odax_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : odax_slow_1p08V_125C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (odax_ha_1) {
    area : 19.9584;
    cell_leakage_power : 1309.67;
    leakage_power () {
      value : 1176.62;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1459.68;
      when : "!A&B";
    }
    leakage_power () {
      value : 1338.23;
      when : "A&!B";
    }
    leakage_power () {
      value : 1264.15;
      when : "A&B";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (S) {
      direction : output;
      function : "A^B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.132227, 0.241107, 0.309364, 0.421702, 0.608888, 0.921281, 1.44141", \
            "0.169385, 0.278414, 0.346809, 0.459157, 0.646659, 0.958876, 1.47957", \
            "0.198778, 0.308729, 0.377112, 0.489608, 0.677093, 0.989412, 1.51005", \
            "0.246712, 0.359215, 0.427878, 0.540271, 0.727671, 1.04048, 1.56084", \
            "0.318264, 0.436868, 0.505701, 0.6182, 0.806191, 1.11855, 1.63811", \
            "0.414183, 0.546907, 0.616439, 0.728983, 0.916632, 1.22919, 1.74955", \
            "0.533689, 0.695465, 0.767915, 0.881195, 1.06896, 1.38078, 1.90129" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0348948, 0.16695, 0.262877, 0.422925, 0.690938, 1.13921, 1.883", \
            "0.0355024, 0.167225, 0.262898, 0.422795, 0.691635, 1.13725, 1.88405", \
            "0.0370134, 0.167737, 0.26287, 0.423147, 0.691632, 1.13721, 1.88472", \
            "0.0408688, 0.169271, 0.264209, 0.423197, 0.69086, 1.13927, 1.88416", \
            "0.0494081, 0.17255, 0.266334, 0.424608, 0.692745, 1.1398, 1.88505", \
            "0.06609, 0.181827, 0.271778, 0.427327, 0.693972, 1.14113, 1.88507", \
            "0.093149, 0.205506, 0.287065, 0.435488, 0.697243, 1.14346, 1.88743" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177286, 0.286297, 0.346788, 0.443776, 0.604356, 0.870292, 1.31368", \
            "0.20819, 0.317095, 0.377665, 0.474697, 0.635277, 0.901345, 1.34451", \
            "0.239854, 0.349181, 0.409768, 0.506771, 0.667426, 0.933941, 1.37638", \
            "0.294934, 0.406169, 0.467115, 0.564478, 0.725155, 0.991376, 1.43474", \
            "0.379114, 0.495267, 0.556812, 0.654608, 0.815766, 1.08234, 1.52602", \
            "0.494862, 0.62222, 0.684541, 0.782658, 0.94391, 1.21151, 1.6551", \
            "0.64538, 0.79421, 0.85895, 0.95771, 1.11871, 1.3856, 1.82941" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427756, 0.147778, 0.221798, 0.34706, 0.559646, 0.91549, 1.50981", \
            "0.042825, 0.14782, 0.22179, 0.347057, 0.559646, 0.915521, 1.50951", \
            "0.0439, 0.148163, 0.222057, 0.347043, 0.559606, 0.915714, 1.50967", \
            "0.047411, 0.150205, 0.223539, 0.348085, 0.560116, 0.915676, 1.5099", \
            "0.056665, 0.15481, 0.227161, 0.350764, 0.562012, 0.917074, 1.51066", \
            "0.073943, 0.164621, 0.23377, 0.355317, 0.56547, 0.92033, 1.51302", \
            "0.10048, 0.18615, 0.24873, 0.36419, 0.57054, 0.92372, 1.51638" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.231313, 0.332849, 0.400489, 0.512404, 0.699783, 1.01215, 1.53249", \
            "0.271481, 0.372889, 0.440516, 0.552419, 0.739805, 1.05215, 1.57243", \
            "0.308201, 0.409164, 0.476752, 0.588669, 0.776055, 1.08829, 1.60849", \
            "0.370777, 0.469804, 0.537285, 0.649071, 0.836446, 1.14873, 1.6688", \
            "0.468184, 0.562797, 0.629853, 0.741446, 0.928618, 1.24057, 1.76087", \
            "0.608631, 0.695288, 0.761603, 0.872574, 1.05939, 1.37113, 1.89132", \
            "0.80051, 0.87598, 0.94098, 1.05107, 1.23717, 1.54864, 2.0684" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037355, 0.168166, 0.263533, 0.422966, 0.690834, 1.13747, 1.88196", \
            "0.037307, 0.168166, 0.263533, 0.422961, 0.690801, 1.13743, 1.88206", \
            "0.0374, 0.168141, 0.263541, 0.42291, 0.690769, 1.13742, 1.88175", \
            "0.037685, 0.168175, 0.263579, 0.422991, 0.690822, 1.13744, 1.88193", \
            "0.038775, 0.16838, 0.263554, 0.422985, 0.690775, 1.13752, 1.88248", \
            "0.042137, 0.169074, 0.263914, 0.422985, 0.69072, 1.13759, 1.88251", \
            "0.05022, 0.17104, 0.26503, 0.42359, 0.69076, 1.13729, 1.88206" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228744, 0.316021, 0.373482, 0.46838, 0.627454, 0.893196, 1.3354", \
            "0.267101, 0.354145, 0.411593, 0.506545, 0.665708, 0.931349, 1.37357", \
            "0.300971, 0.387266, 0.444656, 0.539645, 0.698688, 0.964184, 1.40639", \
            "0.357363, 0.441532, 0.498703, 0.593411, 0.752512, 1.01786, 1.46004", \
            "0.44363, 0.523283, 0.580051, 0.674467, 0.833182, 1.09838, 1.54003", \
            "0.565942, 0.638088, 0.69402, 0.788037, 0.946488, 1.21113, 1.6524", \
            "0.726863, 0.788604, 0.843322, 0.936325, 1.09428, 1.35831, 1.80008" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330606, 0.136953, 0.212595, 0.339563, 0.553137, 0.910029, 1.50398", \
            "0.0331451, 0.136966, 0.212598, 0.33949, 0.553172, 0.910021, 1.50399", \
            "0.0333421, 0.136978, 0.212592, 0.339588, 0.553162, 0.90988, 1.50392", \
            "0.0338847, 0.136999, 0.212503, 0.339444, 0.553128, 0.909923, 1.50415", \
            "0.035287, 0.137247, 0.212507, 0.339305, 0.552747, 0.909575, 1.50391", \
            "0.038869, 0.138294, 0.213045, 0.339354, 0.552769, 0.909039, 1.50317", \
            "0.046193, 0.141372, 0.214838, 0.34039, 0.553266, 0.909173, 1.50361" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143877, 0.253887, 0.322518, 0.435053, 0.622845, 0.934922, 1.45616", \
            "0.18206, 0.292186, 0.360833, 0.473436, 0.66131, 0.973481, 1.49462", \
            "0.213089, 0.323991, 0.392746, 0.505282, 0.693306, 1.00551, 1.52664", \
            "0.26445, 0.377589, 0.446451, 0.559207, 0.746958, 1.05982, 1.58035", \
            "0.342748, 0.461084, 0.530189, 0.643099, 0.830875, 1.14372, 1.66368", \
            "0.450767, 0.581494, 0.6511, 0.763941, 0.952054, 1.26466, 1.78563", \
            "0.589666, 0.745903, 0.817826, 0.930971, 1.11894, 1.4313, 1.95227" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0361889, 0.168095, 0.263912, 0.423585, 0.691599, 1.13883, 1.88566", \
            "0.0366641, 0.168039, 0.263863, 0.423377, 0.691836, 1.13859, 1.88584", \
            "0.0379282, 0.168536, 0.264174, 0.423246, 0.691854, 1.13862, 1.88587", \
            "0.0413289, 0.169922, 0.264968, 0.424002, 0.691976, 1.14027, 1.88671", \
            "0.0489003, 0.172808, 0.266843, 0.425455, 0.69285, 1.14034, 1.88441", \
            "0.064017, 0.180782, 0.271158, 0.427598, 0.694296, 1.14178, 1.88441", \
            "0.088853, 0.200806, 0.284294, 0.43431, 0.698626, 1.14348, 1.88683" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183923, 0.293358, 0.35398, 0.451131, 0.611697, 0.878373, 1.32133", \
            "0.215426, 0.324784, 0.385482, 0.482726, 0.643466, 0.910179, 1.353", \
            "0.243551, 0.353193, 0.413914, 0.511196, 0.671854, 0.938486, 1.38188", \
            "0.292612, 0.404105, 0.465118, 0.562446, 0.723421, 0.98983, 1.43333", \
            "0.369731, 0.486316, 0.547989, 0.645796, 0.806786, 1.07348, 1.51754", \
            "0.479247, 0.606698, 0.669771, 0.768187, 0.92941, 1.19665, 1.63985", \
            "0.62549, 0.77349, 0.83982, 0.93985, 1.10156, 1.36814, 1.81157" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427861, 0.14778, 0.221802, 0.346994, 0.559518, 0.91582, 1.50944", \
            "0.042822, 0.147822, 0.221784, 0.347015, 0.559599, 0.915761, 1.50942", \
            "0.043511, 0.148089, 0.221959, 0.347149, 0.559506, 0.915492, 1.51008", \
            "0.046091, 0.149604, 0.223055, 0.347752, 0.559998, 0.915612, 1.50989", \
            "0.052676, 0.153964, 0.226172, 0.349892, 0.561301, 0.916523, 1.51055", \
            "0.066281, 0.163617, 0.233256, 0.354415, 0.564, 0.91864, 1.51183", \
            "0.08933, 0.18382, 0.24876, 0.36456, 0.56996, 0.92192, 1.51434" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.234847, 0.335134, 0.402634, 0.514374, 0.701514, 1.01355, 1.53348", \
            "0.274637, 0.374898, 0.442387, 0.554145, 0.741317, 1.05335, 1.57317", \
            "0.312072, 0.411975, 0.4795, 0.591173, 0.778401, 1.09042, 1.61058", \
            "0.377184, 0.47565, 0.543022, 0.654647, 0.841843, 1.15387, 1.67373", \
            "0.480324, 0.57514, 0.642157, 0.753653, 0.940634, 1.2526, 1.77264", \
            "0.630362, 0.718411, 0.784804, 0.895858, 1.08246, 1.39405, 1.91433", \
            "0.83543, 0.91365, 0.97901, 1.08926, 1.2753, 1.58682, 2.10627" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364495, 0.167198, 0.262686, 0.422162, 0.689987, 1.1368, 1.88131", \
            "0.03647, 0.167197, 0.262672, 0.422209, 0.690026, 1.13679, 1.88116", \
            "0.036589, 0.167211, 0.262684, 0.422138, 0.689991, 1.13676, 1.88135", \
            "0.037088, 0.167274, 0.262707, 0.422168, 0.690124, 1.13678, 1.88133", \
            "0.038585, 0.167542, 0.262772, 0.422107, 0.690073, 1.13678, 1.88166", \
            "0.042426, 0.168381, 0.263193, 0.422227, 0.68992, 1.13668, 1.88142", \
            "0.05076, 0.1703, 0.26439, 0.42293, 0.69016, 1.13658, 1.88132" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235807, 0.323034, 0.380498, 0.47534, 0.634556, 0.900008, 1.34205", \
            "0.273796, 0.360952, 0.418396, 0.513348, 0.672481, 0.938045, 1.38018", \
            "0.306234, 0.393021, 0.450419, 0.545351, 0.7045, 0.969915, 1.41222", \
            "0.361167, 0.446819, 0.504199, 0.599128, 0.758243, 1.02356, 1.46615", \
            "0.447041, 0.530062, 0.587147, 0.681874, 0.84097, 1.10602, 1.54844", \
            "0.571378, 0.648954, 0.70547, 0.799944, 0.958589, 1.22359, 1.66614", \
            "0.739196, 0.807671, 0.863209, 0.956797, 1.1151, 1.37965, 1.82211" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330218, 0.136817, 0.212493, 0.339422, 0.552958, 0.909797, 1.50364", \
            "0.0330833, 0.136935, 0.212524, 0.339409, 0.553141, 0.909945, 1.50383", \
            "0.033253, 0.136975, 0.212522, 0.339522, 0.553223, 0.909811, 1.50389", \
            "0.0337098, 0.13708, 0.212667, 0.339573, 0.553197, 0.909886, 1.50422", \
            "0.034852, 0.137429, 0.2128, 0.339567, 0.553119, 0.909893, 1.50415", \
            "0.037522, 0.138247, 0.21317, 0.339854, 0.553352, 0.909608, 1.50432", \
            "0.043903, 0.140444, 0.214406, 0.340228, 0.553569, 0.909817, 1.50432" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00683944, 0.00722437, 0.00727783, 0.00731321, 0.00734358, 0.0073798, 0.00743124", \
            "0.00667587, 0.00703197, 0.00709338, 0.00713591, 0.0071685, 0.00720343, 0.00725123", \
            "0.00659531, 0.00692682, 0.00699172, 0.00704169, 0.00707928, 0.00711101, 0.00715714", \
            "0.0065343, 0.00682447, 0.00689446, 0.00695258, 0.00699881, 0.00703218, 0.00707552", \
            "0.00655796, 0.00678026, 0.00685265, 0.00691915, 0.00697299, 0.00701612, 0.00705089", \
            "0.0068328, 0.00694812, 0.00701234, 0.00707999, 0.00714501, 0.00719923, 0.00723978", \
            "0.00779686, 0.00775155, 0.00778887, 0.00784271, 0.0079045, 0.00796447, 0.00801889" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00638169, 0.0067771, 0.00685468, 0.00691734, 0.00696432, 0.00700503, 0.00704836", \
            "0.00624245, 0.00659412, 0.00667328, 0.00674034, 0.0067929, 0.00684413, 0.00687921", \
            "0.00622091, 0.00653652, 0.00661626, 0.00668584, 0.00674307, 0.00679593, 0.00684247", \
            "0.00626717, 0.00652106, 0.00660387, 0.00667972, 0.00674442, 0.00679715, 0.00684722", \
            "0.00647839, 0.00664222, 0.00671761, 0.00679471, 0.00686457, 0.00692299, 0.00697745", \
            "0.00705249, 0.00707812, 0.00713901, 0.00720927, 0.00728227, 0.00734411, 0.00740113", \
            "0.00838109, 0.00820666, 0.00823161, 0.00828589, 0.00835335, 0.0084157, 0.00847309" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614674, 0.0064984, 0.00655277, 0.00659717, 0.00663674, 0.00667667, 0.00672117", \
            "0.00608483, 0.0064174, 0.00647534, 0.00652094, 0.00656065, 0.00660037, 0.00664323", \
            "0.00605801, 0.0063733, 0.00643657, 0.00648679, 0.00652789, 0.00656435, 0.00660748", \
            "0.00605188, 0.00633407, 0.00640069, 0.00645594, 0.00650062, 0.00653548, 0.00657793", \
            "0.00611458, 0.00634061, 0.00640936, 0.0064696, 0.00651811, 0.00655718, 0.00659082", \
            "0.0063592, 0.00648805, 0.00654919, 0.00661316, 0.00666823, 0.00671199, 0.00674633", \
            "0.00700755, 0.00697999, 0.00702825, 0.00707913, 0.0071329, 0.00718125, 0.00721883" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666606, 0.00701492, 0.00706241, 0.00709537, 0.00712055, 0.0071435, 0.00717424", \
            "0.00656157, 0.00688952, 0.00694349, 0.00698174, 0.00700963, 0.0070348, 0.00706335", \
            "0.00651472, 0.0068245, 0.00688134, 0.00692412, 0.00695515, 0.00698085, 0.00701005", \
            "0.00649493, 0.00677455, 0.0068345, 0.00688173, 0.00691802, 0.00694512, 0.00697266", \
            "0.00655857, 0.00678821, 0.00684905, 0.00690071, 0.00694228, 0.00697438, 0.00700041", \
            "0.00680924, 0.00696153, 0.00701842, 0.00707273, 0.00711751, 0.00715452, 0.007184", \
            "0.00748435, 0.00749289, 0.00753639, 0.00759034, 0.00763051, 0.00767616, 0.00770996" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00789272, 0.00825243, 0.00831354, 0.0083619, 0.00840506, 0.00844307, 0.0085178", \
            "0.00779982, 0.00813419, 0.00819948, 0.00824922, 0.00829172, 0.00833388, 0.00838323", \
            "0.0077591, 0.00807042, 0.00813884, 0.00819269, 0.00823754, 0.0082733, 0.00833026", \
            "0.00772843, 0.0079987, 0.00807021, 0.00813178, 0.00818183, 0.00822281, 0.0082688", \
            "0.007761, 0.00796539, 0.00803781, 0.00810618, 0.00816268, 0.00820898, 0.00824947", \
            "0.00801684, 0.00812371, 0.00816865, 0.00824437, 0.00831021, 0.00836634, 0.00841304", \
            "0.00892408, 0.00886422, 0.00889905, 0.00894642, 0.00900902, 0.00906877, 0.00912546" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00638011, 0.00679529, 0.00688579, 0.00696398, 0.00703097, 0.00709246, 0.00713805", \
            "0.00627633, 0.00664939, 0.00673599, 0.0068042, 0.00686722, 0.00692735, 0.00698286", \
            "0.00625328, 0.00659625, 0.00667923, 0.00675246, 0.00681419, 0.00687313, 0.0069304", \
            "0.00625298, 0.00654464, 0.00663032, 0.00670451, 0.00676948, 0.00682709, 0.00688499", \
            "0.00633183, 0.00654046, 0.00662243, 0.00669932, 0.00676743, 0.00682653, 0.00688189", \
            "0.00666269, 0.00675077, 0.00682022, 0.00689383, 0.00696755, 0.00702989, 0.00708167", \
            "0.00769617, 0.00761914, 0.00765829, 0.00770971, 0.00777113, 0.00783547, 0.00788719" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00620267, 0.00656039, 0.00662046, 0.00666575, 0.00670535, 0.00674034, 0.00678868", \
            "0.00613735, 0.00647631, 0.00653722, 0.00658343, 0.00662142, 0.00665788, 0.0067002", \
            "0.00611028, 0.00643046, 0.0064947, 0.00654493, 0.00658297, 0.00662348, 0.00666013", \
            "0.00610951, 0.00639458, 0.00646211, 0.00651728, 0.00656029, 0.00659461, 0.00663517", \
            "0.00619002, 0.00641866, 0.00648649, 0.0065455, 0.00659506, 0.00663278, 0.00666804", \
            "0.00646326, 0.00659371, 0.00665635, 0.00671592, 0.00677191, 0.00681405, 0.00685082", \
            "0.00713159, 0.00710835, 0.00715356, 0.00721094, 0.00726007, 0.00730815, 0.00734573" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657903, 0.00692156, 0.006966, 0.00699607, 0.00701717, 0.00703653, 0.0070622", \
            "0.00650429, 0.00683989, 0.00689006, 0.00692388, 0.00694701, 0.00696752, 0.00699072", \
            "0.00646686, 0.00679113, 0.00684468, 0.00688262, 0.0069079, 0.00692847, 0.00695173", \
            "0.00643298, 0.00673375, 0.00679313, 0.00683648, 0.00686699, 0.00688864, 0.00691029", \
            "0.00643641, 0.0066955, 0.00675622, 0.00680732, 0.00684481, 0.00687097, 0.00689295", \
            "0.00656767, 0.00675646, 0.00681354, 0.00687106, 0.0069169, 0.00694986, 0.00697421", \
            "0.00704786, 0.00711364, 0.00716263, 0.00720813, 0.0072571, 0.00729735, 0.00732872" \
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      function : "A&B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.131269, 0.248287, 0.31765, 0.430033, 0.61763, 0.929786, 1.45006", \
            "0.169583, 0.286848, 0.356324, 0.468849, 0.65621, 0.968626, 1.48891", \
            "0.201828, 0.32054, 0.39013, 0.502778, 0.690082, 1.00245, 1.52277", \
            "0.253031, 0.375666, 0.445462, 0.558172, 0.745848, 1.05816, 1.57848", \
            "0.326913, 0.458923, 0.529165, 0.641891, 0.82964, 1.14239, 1.66186", \
            "0.424714, 0.577681, 0.649012, 0.761723, 0.949503, 1.26181, 1.78178", \
            "0.546084, 0.737993, 0.814037, 0.927259, 1.11423, 1.42592, 1.94642" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383379, 0.172532, 0.266128, 0.423364, 0.690207, 1.13677, 1.88074", \
            "0.0394722, 0.172665, 0.266145, 0.423298, 0.69015, 1.13677, 1.88073", \
            "0.0420843, 0.173581, 0.266637, 0.423555, 0.690223, 1.13691, 1.88106", \
            "0.0484286, 0.175965, 0.268113, 0.424407, 0.690442, 1.13697, 1.88164", \
            "0.0608487, 0.181693, 0.271561, 0.426224, 0.691725, 1.13775, 1.88233", \
            "0.081674, 0.195797, 0.279698, 0.429999, 0.693771, 1.13916, 1.88374", \
            "0.112815, 0.22932, 0.301751, 0.44071, 0.697824, 1.14169, 1.88466" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127038, 0.232024, 0.292889, 0.389037, 0.548501, 0.814139, 1.25613", \
            "0.166021, 0.271022, 0.33203, 0.428272, 0.587748, 0.853139, 1.29534", \
            "0.201459, 0.307819, 0.368858, 0.465147, 0.624859, 0.890485, 1.33239", \
            "0.260504, 0.370884, 0.432263, 0.528591, 0.688308, 0.953987, 1.39593", \
            "0.348734, 0.469525, 0.531723, 0.628418, 0.788099, 1.05325, 1.49514", \
            "0.470603, 0.612636, 0.677166, 0.774445, 0.93396, 1.19963, 1.64191", \
            "0.63273, 0.81217, 0.88275, 0.98241, 1.14198, 1.40717, 1.84852" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347427, 0.144968, 0.219072, 0.342859, 0.553766, 0.909825, 1.504", \
            "0.035239, 0.145116, 0.21913, 0.342916, 0.553715, 0.909607, 1.50374", \
            "0.037348, 0.145786, 0.219411, 0.342807, 0.553784, 0.909805, 1.50383", \
            "0.043178, 0.148477, 0.221063, 0.343602, 0.553948, 0.909778, 1.5038", \
            "0.055384, 0.156138, 0.22599, 0.346165, 0.555343, 0.910317, 1.50366", \
            "0.076787, 0.173681, 0.237915, 0.352794, 0.55854, 0.91204, 1.50524", \
            "0.1092, 0.20969, 0.26469, 0.36834, 0.56618, 0.91607, 1.50774" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.138409, 0.255397, 0.324789, 0.437095, 0.624629, 0.936806, 1.45716", \
            "0.175866, 0.293066, 0.362525, 0.475015, 0.662355, 0.974647, 1.49499", \
            "0.20692, 0.325339, 0.39489, 0.507339, 0.69507, 1.00682, 1.52748", \
            "0.258015, 0.379729, 0.44952, 0.562214, 0.749889, 1.06211, 1.58164", \
            "0.335047, 0.464456, 0.53479, 0.647607, 0.835244, 1.14773, 1.66734", \
            "0.440338, 0.586861, 0.658521, 0.771451, 0.95905, 1.27146, 1.79154", \
            "0.573478, 0.753978, 0.829954, 0.94408, 1.13173, 1.44345, 1.96377" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383468, 0.172571, 0.266123, 0.423365, 0.690218, 1.13681, 1.88091", \
            "0.0390041, 0.172561, 0.266109, 0.423295, 0.690144, 1.1368, 1.88082", \
            "0.0407496, 0.17332, 0.266427, 0.423465, 0.690241, 1.13692, 1.88065", \
            "0.0449726, 0.175346, 0.267675, 0.424057, 0.690326, 1.13672, 1.88203", \
            "0.0540646, 0.180114, 0.27061, 0.425483, 0.691182, 1.13747, 1.88209", \
            "0.0715, 0.191702, 0.27777, 0.429076, 0.692853, 1.13824, 1.88267", \
            "0.099759, 0.219632, 0.296704, 0.438947, 0.696876, 1.1407, 1.88377" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136383, 0.243593, 0.304406, 0.400653, 0.560409, 0.825733, 1.26783", \
            "0.176445, 0.283633, 0.344487, 0.440859, 0.600727, 0.866258, 1.3086", \
            "0.213369, 0.321521, 0.38243, 0.478788, 0.638664, 0.904413, 1.34693", \
            "0.275849, 0.387404, 0.448535, 0.544966, 0.70484, 0.970719, 1.41255", \
            "0.371049, 0.491756, 0.553577, 0.650309, 0.810204, 1.07577, 1.51862", \
            "0.504497, 0.644639, 0.708479, 0.805793, 0.96547, 1.23115, 1.67338", \
            "0.6829, 0.85771, 0.92695, 1.02623, 1.186, 1.4512, 1.89319" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362701, 0.146146, 0.219705, 0.343095, 0.554371, 0.910127, 1.50396", \
            "0.036555, 0.146181, 0.219687, 0.343036, 0.554406, 0.910356, 1.50447", \
            "0.038312, 0.146646, 0.219843, 0.343013, 0.554363, 0.910441, 1.50441", \
            "0.043311, 0.148909, 0.221166, 0.343584, 0.554568, 0.910528, 1.50411", \
            "0.054505, 0.155528, 0.225362, 0.345979, 0.555728, 0.911017, 1.50477", \
            "0.074854, 0.171258, 0.235967, 0.351857, 0.55873, 0.91254, 1.50575", \
            "0.10629, 0.20397, 0.25996, 0.3658, 0.56555, 0.9164, 1.50786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666606, 0.00701492, 0.00706241, 0.00709537, 0.00712055, 0.0071435, 0.00717424", \
            "0.00656157, 0.00688952, 0.00694349, 0.00698174, 0.00700963, 0.0070348, 0.00706335", \
            "0.00651472, 0.0068245, 0.00688134, 0.00692412, 0.00695515, 0.00698085, 0.00701005", \
            "0.00649493, 0.00677455, 0.0068345, 0.00688173, 0.00691802, 0.00694512, 0.00697266", \
            "0.00655857, 0.00678821, 0.00684905, 0.00690071, 0.00694228, 0.00697438, 0.00700041", \
            "0.00680924, 0.00696153, 0.00701842, 0.00707273, 0.00711751, 0.00715452, 0.007184", \
            "0.00748435, 0.00749289, 0.00753639, 0.00759034, 0.00763051, 0.00767616, 0.00770996" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614674, 0.0064984, 0.00655277, 0.00659717, 0.00663674, 0.00667667, 0.00672117", \
            "0.00608483, 0.0064174, 0.00647534, 0.00652094, 0.00656065, 0.00660037, 0.00664323", \
            "0.00605801, 0.0063733, 0.00643657, 0.00648679, 0.00652789, 0.00656435, 0.00660748", \
            "0.00605188, 0.00633407, 0.00640069, 0.00645594, 0.00650062, 0.00653548, 0.00657793", \
            "0.00611458, 0.00634061, 0.00640936, 0.0064696, 0.00651811, 0.00655718, 0.00659082", \
            "0.0063592, 0.00648805, 0.00654919, 0.00661316, 0.00666823, 0.00671199, 0.00674633", \
            "0.00700755, 0.00697999, 0.00702825, 0.00707913, 0.0071329, 0.00718125, 0.00721883" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657903, 0.00692156, 0.006966, 0.00699607, 0.00701717, 0.00703653, 0.0070622", \
            "0.00650429, 0.00683989, 0.00689006, 0.00692388, 0.00694701, 0.00696752, 0.00699072", \
            "0.00646686, 0.00679113, 0.00684468, 0.00688262, 0.0069079, 0.00692847, 0.00695173", \
            "0.00643298, 0.00673375, 0.00679313, 0.00683648, 0.00686699, 0.00688864, 0.00691029", \
            "0.00643641, 0.0066955, 0.00675622, 0.00680732, 0.00684481, 0.00687097, 0.00689295", \
            "0.00656767, 0.00675646, 0.00681354, 0.00687106, 0.0069169, 0.00694986, 0.00697421", \
            "0.00704786, 0.00711364, 0.00716263, 0.00720813, 0.0072571, 0.00729735, 0.00732872" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00620267, 0.00656039, 0.00662046, 0.00666575, 0.00670535, 0.00674034, 0.00678868", \
            "0.00613735, 0.00647631, 0.00653722, 0.00658343, 0.00662142, 0.00665788, 0.0067002", \
            "0.00611028, 0.00643046, 0.0064947, 0.00654493, 0.00658297, 0.00662348, 0.00666013", \
            "0.00610951, 0.00639458, 0.00646211, 0.00651728, 0.00656029, 0.00659461, 0.00663517", \
            "0.00619002, 0.00641866, 0.00648649, 0.0065455, 0.00659506, 0.00663278, 0.00666804", \
            "0.00646326, 0.00659371, 0.00665635, 0.00671592, 0.00677191, 0.00681405, 0.00685082", \
            "0.00713159, 0.00710835, 0.00715356, 0.00721094, 0.00726007, 0.00730815, 0.00734573" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00531473;
      rise_capacitance : 0.00529286;
      rise_capacitance_range (0.0050941, 0.0054967);
      fall_capacitance : 0.00533661;
      fall_capacitance_range (0.00512632, 0.00555513);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00619928;
      rise_capacitance : 0.00624542;
      rise_capacitance_range (0.00619303, 0.00630537);
      fall_capacitance : 0.00615314;
      fall_capacitance_range (0.0060495, 0.00620364);
    }
  }
}
