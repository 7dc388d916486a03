/*
 odax_typ_1p20V_25C: Liberty of the odax cells, written by tcl/odax/char.tcl
 (tclsh bin/odax.tcl char -corner typ -temp 25).
 ngspice on the extracted netlists with parasitics, kit models
 cornerMOSlv.lib mos_tt, VDD 1.20 V, 25 C.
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
   odax_ha_1: worst-case (greatest) delay 0.2533 ns: inputs AB 11 -> 10, S rise (of 12 output edges: every single-input change from every input pattern, both directions)
   odax_ha_1: least delay 0.1853 ns: inputs AB 11 -> 01, CO fall (of 12 output edges: every single-input change from every input pattern, both directions)
*/
library (odax_typ_1p20V_25C) {
  comment : "odax datapath cells for ihp-sg13g2, typ corner (mos_tt), 1.2 V, 25 C";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (odax_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : odax_typ_1p20V_25C;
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
    cell_leakage_power : 275.71;
    leakage_power () {
      value : 244.475;
      when : "!A&!B";
    }
    leakage_power () {
      value : 279.741;
      when : "!A&B";
    }
    leakage_power () {
      value : 280.297;
      when : "A&!B";
    }
    leakage_power () {
      value : 298.328;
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
            "0.084797, 0.154674, 0.198371, 0.270118, 0.389907, 0.589873, 0.922151", \
            "0.11546, 0.185852, 0.229666, 0.301522, 0.421496, 0.621005, 0.953949", \
            "0.137847, 0.209406, 0.253338, 0.325275, 0.445114, 0.645074, 0.977878", \
            "0.17185, 0.246163, 0.290157, 0.362251, 0.482315, 0.681778, 1.01483", \
            "0.218062, 0.298753, 0.34298, 0.41499, 0.535104, 0.735074, 1.06731", \
            "0.27549, 0.369669, 0.414949, 0.487092, 0.607169, 0.806865, 1.13916", \
            "0.346255, 0.463324, 0.51272, 0.586691, 0.707333, 0.907549, 1.24028" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02218, 0.108024, 0.169854, 0.273531, 0.447766, 0.738523, 1.22197", \
            "0.0232588, 0.108359, 0.17034, 0.273542, 0.44741, 0.738168, 1.22031", \
            "0.0250765, 0.109003, 0.170637, 0.274201, 0.447504, 0.738311, 1.22189", \
            "0.0291033, 0.110773, 0.171771, 0.274568, 0.44802, 0.737307, 1.22288", \
            "0.037084, 0.114471, 0.174008, 0.27546, 0.449128, 0.738463, 1.22328", \
            "0.050571, 0.124602, 0.18002, 0.278977, 0.450278, 0.739819, 1.22375", \
            "0.070383, 0.147701, 0.197231, 0.289993, 0.455936, 0.743576, 1.22297" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115257, 0.183076, 0.219807, 0.278206, 0.374569, 0.534209, 0.799883", \
            "0.145327, 0.213253, 0.250057, 0.308498, 0.404918, 0.56465, 0.830051", \
            "0.172301, 0.241114, 0.278076, 0.336657, 0.433053, 0.59291, 0.858653", \
            "0.214948, 0.28609, 0.323445, 0.3823, 0.478996, 0.638782, 0.90463", \
            "0.275458, 0.351711, 0.389512, 0.448687, 0.545667, 0.70606, 0.97179", \
            "0.356467, 0.442729, 0.481543, 0.540992, 0.63782, 0.79838, 1.06451", \
            "0.46477, 0.56748, 0.60928, 0.67024, 0.76745, 0.92779, 1.19395" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270863, 0.090991, 0.135473, 0.210802, 0.338892, 0.554111, 0.913647", \
            "0.027626, 0.09122, 0.135591, 0.210828, 0.339039, 0.554272, 0.913151", \
            "0.029207, 0.092204, 0.136306, 0.211293, 0.339122, 0.554266, 0.913704", \
            "0.033467, 0.094573, 0.138194, 0.212764, 0.340305, 0.554777, 0.91395", \
            "0.041856, 0.099265, 0.141588, 0.215179, 0.342136, 0.556666, 0.91509", \
            "0.055175, 0.109066, 0.148379, 0.219321, 0.344644, 0.55858, 0.91728", \
            "0.07397, 0.12858, 0.16359, 0.22949, 0.35062, 0.56199, 0.91987" \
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
            "0.150164, 0.215062, 0.258322, 0.329898, 0.44971, 0.649318, 0.981908", \
            "0.18671, 0.25132, 0.294561, 0.366101, 0.485913, 0.6855, 1.01808", \
            "0.217113, 0.280829, 0.324027, 0.39556, 0.515294, 0.714951, 1.04747", \
            "0.265558, 0.327045, 0.370045, 0.441451, 0.561149, 0.760738, 1.09337", \
            "0.336423, 0.393768, 0.43637, 0.507466, 0.626941, 0.826457, 1.1589", \
            "0.434476, 0.485792, 0.527748, 0.598439, 0.71759, 0.91685, 1.24929", \
            "0.56694, 0.61071, 0.65162, 0.72165, 0.84042, 1.03925, 1.37143" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239621, 0.108647, 0.170432, 0.273738, 0.447387, 0.736989, 1.21965", \
            "0.023988, 0.108659, 0.170442, 0.273721, 0.447358, 0.736967, 1.21969", \
            "0.024108, 0.108681, 0.170461, 0.273785, 0.44733, 0.736979, 1.21959", \
            "0.024557, 0.108745, 0.170461, 0.273763, 0.447424, 0.737022, 1.21979", \
            "0.02607, 0.109037, 0.170561, 0.273719, 0.44733, 0.737012, 1.21987", \
            "0.029698, 0.109913, 0.171091, 0.273962, 0.44734, 0.73682, 1.21955", \
            "0.03646, 0.1117, 0.17225, 0.27466, 0.44768, 0.73698, 1.21963" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145764, 0.199481, 0.234077, 0.29107, 0.38663, 0.545607, 0.810741", \
            "0.180977, 0.234175, 0.268752, 0.325753, 0.421177, 0.580405, 0.845235", \
            "0.208572, 0.260768, 0.295261, 0.352235, 0.447509, 0.606642, 0.871945", \
            "0.251536, 0.301546, 0.335827, 0.392615, 0.487941, 0.646956, 0.911831", \
            "0.313505, 0.359654, 0.39359, 0.450063, 0.545142, 0.703822, 0.968887", \
            "0.396519, 0.437158, 0.470468, 0.526581, 0.621363, 0.779818, 1.04477", \
            "0.501306, 0.534446, 0.566913, 0.622515, 0.717089, 0.875698, 1.14043" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207603, 0.0835871, 0.129094, 0.205682, 0.334966, 0.550441, 0.90983", \
            "0.0209143, 0.0835946, 0.129124, 0.205728, 0.334908, 0.550643, 0.909777", \
            "0.0211666, 0.0836213, 0.12903, 0.205641, 0.334871, 0.550613, 0.91021", \
            "0.0218022, 0.0836946, 0.128991, 0.205524, 0.334736, 0.550284, 0.909771", \
            "0.0233171, 0.0842045, 0.12927, 0.205496, 0.334575, 0.550006, 0.909853", \
            "0.026648, 0.08552, 0.13005, 0.205981, 0.334746, 0.549966, 0.909683", \
            "0.032478, 0.088607, 0.132243, 0.207616, 0.335975, 0.551102, 0.909872" \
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
            "0.0921745, 0.162778, 0.206667, 0.27853, 0.398715, 0.598591, 0.930891", \
            "0.124211, 0.195286, 0.239257, 0.311188, 0.431286, 0.630987, 0.964252", \
            "0.148296, 0.220359, 0.2644, 0.336502, 0.456501, 0.656589, 0.98957", \
            "0.185568, 0.260066, 0.30421, 0.376329, 0.496626, 0.696185, 1.02904", \
            "0.237795, 0.31782, 0.362163, 0.43427, 0.554425, 0.754447, 1.08737", \
            "0.305171, 0.396922, 0.442086, 0.514305, 0.634515, 0.834274, 1.16689", \
            "0.3927, 0.504514, 0.552705, 0.626049, 0.746597, 0.946743, 1.27983" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02307, 0.108543, 0.170663, 0.273939, 0.44851, 0.738693, 1.22202", \
            "0.0239808, 0.108915, 0.17086, 0.273935, 0.447594, 0.738438, 1.22236", \
            "0.0255874, 0.109534, 0.170996, 0.274289, 0.447772, 0.739073, 1.22247", \
            "0.0291722, 0.110952, 0.172124, 0.274586, 0.44837, 0.737397, 1.22124", \
            "0.0364261, 0.114268, 0.173848, 0.275828, 0.448838, 0.739524, 1.22419", \
            "0.048715, 0.122897, 0.179046, 0.278843, 0.450605, 0.740839, 1.22238", \
            "0.066604, 0.142314, 0.192878, 0.286979, 0.45543, 0.741561, 1.22554" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120186, 0.188177, 0.224979, 0.283459, 0.379868, 0.539735, 0.805309", \
            "0.147304, 0.21542, 0.252261, 0.310809, 0.407296, 0.567182, 0.832616", \
            "0.170032, 0.239002, 0.276008, 0.334659, 0.431093, 0.591127, 0.856607", \
            "0.206768, 0.278183, 0.315548, 0.374412, 0.471103, 0.631039, 0.89693", \
            "0.260722, 0.337229, 0.375348, 0.434636, 0.531481, 0.691468, 0.95741", \
            "0.335504, 0.421606, 0.461245, 0.521298, 0.6184, 0.77861, 1.04429", \
            "0.43608, 0.53797, 0.58103, 0.64351, 0.74173, 0.90244, 1.16865" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270916, 0.090994, 0.135481, 0.210802, 0.33888, 0.554237, 0.913572", \
            "0.027437, 0.091128, 0.135566, 0.210859, 0.339049, 0.554283, 0.913246", \
            "0.028561, 0.091914, 0.136084, 0.211178, 0.339111, 0.554335, 0.913245", \
            "0.031658, 0.093996, 0.137739, 0.212312, 0.339834, 0.554686, 0.91383", \
            "0.038004, 0.098668, 0.141205, 0.214629, 0.341429, 0.555623, 0.91429", \
            "0.04899, 0.108006, 0.1484, 0.219312, 0.344218, 0.55759, 0.91601", \
            "0.06565, 0.12604, 0.16325, 0.23046, 0.35148, 0.56195, 0.91853" \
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
            "0.152512, 0.216624, 0.259828, 0.33131, 0.450999, 0.6504, 0.982853", \
            "0.189415, 0.253346, 0.296555, 0.368026, 0.487734, 0.687255, 1.01959", \
            "0.221075, 0.284358, 0.327503, 0.398961, 0.518639, 0.718167, 1.05055", \
            "0.272411, 0.33388, 0.376919, 0.44824, 0.567841, 0.767365, 1.09984", \
            "0.348439, 0.406429, 0.449111, 0.520216, 0.639727, 0.839032, 1.17146", \
            "0.453781, 0.506513, 0.548647, 0.619463, 0.73867, 0.93781, 1.27012", \
            "0.59596, 0.64203, 0.68323, 0.75347, 0.8722, 1.07123, 1.40314" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233382, 0.10808, 0.169951, 0.273337, 0.446991, 0.73665, 1.21926", \
            "0.023419, 0.108071, 0.169965, 0.273327, 0.447024, 0.736649, 1.21926", \
            "0.023655, 0.108105, 0.169958, 0.273352, 0.446998, 0.736616, 1.2193", \
            "0.024351, 0.108254, 0.170018, 0.273342, 0.446988, 0.736616, 1.21944", \
            "0.026174, 0.108632, 0.17018, 0.273353, 0.446926, 0.736576, 1.2194", \
            "0.02999, 0.109521, 0.170712, 0.27367, 0.44698, 0.73651, 1.21935", \
            "0.03687, 0.11122, 0.17178, 0.27432, 0.44736, 0.73666, 1.21929" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150242, 0.203953, 0.238561, 0.295516, 0.391044, 0.549931, 0.815132", \
            "0.183006, 0.236466, 0.271065, 0.328055, 0.423578, 0.58268, 0.847737", \
            "0.208871, 0.261842, 0.29637, 0.353433, 0.448728, 0.607939, 0.87301", \
            "0.249933, 0.301669, 0.336135, 0.393088, 0.488477, 0.647367, 0.912472", \
            "0.310127, 0.359237, 0.39347, 0.450173, 0.545495, 0.704424, 0.969475", \
            "0.3921, 0.436661, 0.470371, 0.526825, 0.62187, 0.780564, 1.04567", \
            "0.497842, 0.535806, 0.568769, 0.624552, 0.719143, 0.87773, 1.14259" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207366, 0.0835164, 0.129058, 0.20563, 0.334866, 0.550266, 0.909796", \
            "0.0208512, 0.0836084, 0.129126, 0.205704, 0.334953, 0.55058, 0.910108", \
            "0.0210773, 0.0836662, 0.129093, 0.205741, 0.334826, 0.550628, 0.909906", \
            "0.021604, 0.0838337, 0.129247, 0.205701, 0.33496, 0.550349, 0.909712", \
            "0.0227932, 0.0842353, 0.129445, 0.205798, 0.334934, 0.55031, 0.910083", \
            "0.025524, 0.085204, 0.130013, 0.206101, 0.335049, 0.550351, 0.910111", \
            "0.030883, 0.087676, 0.131467, 0.20686, 0.335368, 0.550777, 0.909773" \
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
            "0.00860398, 0.00909768, 0.0091665, 0.00920814, 0.00923466, 0.00925093, 0.00926401", \
            "0.00833335, 0.00876792, 0.00885294, 0.00891462, 0.00895572, 0.00897883, 0.00900019", \
            "0.00824882, 0.00863316, 0.00872394, 0.00879642, 0.00885018, 0.00888451, 0.00890077", \
            "0.00825481, 0.00855228, 0.00864672, 0.00872952, 0.00879558, 0.00884227, 0.00886891", \
            "0.00854461, 0.00870276, 0.00879204, 0.00887874, 0.00895806, 0.00901879, 0.00906481", \
            "0.00964801, 0.00958764, 0.00964758, 0.00972024, 0.00980232, 0.00987589, 0.00993895", \
            "0.0126848, 0.0122645, 0.0122614, 0.0122914, 0.0123419, 0.0124102, 0.0124765" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00795717, 0.00841927, 0.00851029, 0.00858445, 0.00863947, 0.00868423, 0.00871879", \
            "0.00778262, 0.00817387, 0.00827599, 0.00835987, 0.00842275, 0.00847669, 0.00851311", \
            "0.00783118, 0.00815508, 0.00826014, 0.00835297, 0.00842467, 0.00848143, 0.00852715", \
            "0.00807777, 0.00829296, 0.00838968, 0.00848832, 0.00857209, 0.00863629, 0.00868885", \
            "0.00876699, 0.00880398, 0.00888618, 0.00898032, 0.0090675, 0.00914251, 0.00920275", \
            "0.0103619, 0.0101439, 0.0101963, 0.0102654, 0.0103405, 0.0104255, 0.0104894", \
            "0.0138535, 0.0132377, 0.0132244, 0.013253, 0.0133144, 0.0133788, 0.0134418" \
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
            "0.00773577, 0.0081753, 0.00824463, 0.00829845, 0.0083388, 0.00837775, 0.00839491", \
            "0.00762822, 0.00802944, 0.00811206, 0.00817443, 0.0082224, 0.00825631, 0.00828421", \
            "0.00762006, 0.00798474, 0.00807207, 0.00814098, 0.0081957, 0.00823321, 0.00826351", \
            "0.00769695, 0.00799314, 0.00808491, 0.00816201, 0.0082242, 0.00826831, 0.00829891", \
            "0.00799155, 0.0081687, 0.00825357, 0.00833415, 0.0084024, 0.00845491, 0.00849301", \
            "0.00878205, 0.00875871, 0.00882378, 0.00889698, 0.0089676, 0.00902641, 0.00907021", \
            "0.0105873, 0.0102392, 0.0102631, 0.0103054, 0.0103608, 0.0104142, 0.0104598" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838272, 0.00882741, 0.00889194, 0.00893592, 0.0089658, 0.00897325, 0.00898981", \
            "0.00823278, 0.00863091, 0.00870564, 0.00876087, 0.0087978, 0.00882241, 0.00883741", \
            "0.00821067, 0.00857043, 0.00864879, 0.00870972, 0.0087546, 0.00878371, 0.00880171", \
            "0.00827976, 0.00857766, 0.00865578, 0.00872235, 0.0087744, 0.00881191, 0.00883681", \
            "0.00857205, 0.008766, 0.00884022, 0.00890493, 0.0089628, 0.00900751, 0.00903871", \
            "0.0093456, 0.00936564, 0.00942738, 0.0094809, 0.0095382, 0.00958681, 0.00962371", \
            "0.0111786, 0.0108828, 0.0109082, 0.0109561, 0.0109947, 0.0110412, 0.0110817" \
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
            "0.00997823, 0.0104261, 0.0105041, 0.010559, 0.0105964, 0.0106231, 0.0106526", \
            "0.0098306, 0.0102302, 0.0103175, 0.0103851, 0.0104351, 0.0104684, 0.0104876", \
            "0.0097865, 0.0101389, 0.010231, 0.010307, 0.0103659, 0.0104063, 0.0104298", \
            "0.00980372, 0.0100775, 0.0101719, 0.0102583, 0.01033, 0.0103791, 0.0104144", \
            "0.0100828, 0.0102146, 0.0102982, 0.0103871, 0.0104674, 0.0105331, 0.0105816", \
            "0.0111219, 0.0110452, 0.01109, 0.0111651, 0.011243, 0.0113191, 0.0113812", \
            "0.0140023, 0.0135892, 0.0135839, 0.0136102, 0.0136576, 0.0137256, 0.0137905" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00797842, 0.00845869, 0.00855967, 0.00864055, 0.00871075, 0.00876655, 0.00881539", \
            "0.0078181, 0.00823891, 0.00834535, 0.00842791, 0.00849913, 0.00855559, 0.00860221", \
            "0.00780089, 0.0081726, 0.00827592, 0.00836431, 0.00843997, 0.00850537, 0.00854899", \
            "0.00787791, 0.00815718, 0.00826074, 0.00835566, 0.00843517, 0.00849871, 0.00855007", \
            "0.00828514, 0.00841212, 0.00850278, 0.00859722, 0.0086799, 0.00874927, 0.00880819", \
            "0.00956014, 0.00945684, 0.00951534, 0.00959388, 0.00967464, 0.00974977, 0.00980947", \
            "0.0126212, 0.0121855, 0.0121979, 0.0122387, 0.0123018, 0.0123729, 0.0124335" \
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
            "0.00778848, 0.00823548, 0.0083127, 0.00836883, 0.0084084, 0.00843595, 0.00845611", \
            "0.0076944, 0.00810168, 0.00818538, 0.00824814, 0.0082941, 0.00832471, 0.00834931", \
            "0.0076968, 0.00806526, 0.00815286, 0.00822258, 0.0082767, 0.00831091, 0.00833761", \
            "0.0077973, 0.00809796, 0.00818352, 0.00826041, 0.0083235, 0.00836521, 0.00839551", \
            "0.00813327, 0.00830796, 0.00839022, 0.00846912, 0.0085362, 0.00858811, 0.00862531", \
            "0.0089592, 0.0089334, 0.00899853, 0.00907101, 0.0091383, 0.00919621, 0.00923971", \
            "0.0107876, 0.0104365, 0.0104635, 0.0105081, 0.0105654, 0.0106191, 0.0106608" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00828162, 0.00872154, 0.00878193, 0.00882105, 0.008844, 0.00885535, 0.00886141", \
            "0.00817026, 0.00858759, 0.00865845, 0.00870744, 0.008739, 0.00875581, 0.00876571", \
            "0.00813219, 0.00852243, 0.00859839, 0.00865404, 0.0086916, 0.00871411, 0.00872701", \
            "0.00813606, 0.00847437, 0.00855276, 0.00861633, 0.0086631, 0.00869371, 0.00871171", \
            "0.00828891, 0.00853662, 0.00861354, 0.00868518, 0.0087384, 0.00877711, 0.00880441", \
            "0.00885555, 0.00894798, 0.00901233, 0.00907662, 0.0091353, 0.00918241, 0.00921751", \
            "0.0103747, 0.0101978, 0.0102322, 0.0102769, 0.010323, 0.0103695, 0.0104082" \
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
            "0.084262, 0.159086, 0.203552, 0.275541, 0.395419, 0.59491, 0.927473", \
            "0.118661, 0.194349, 0.238894, 0.310862, 0.430898, 0.630503, 0.962979", \
            "0.143889, 0.221372, 0.266031, 0.338114, 0.458191, 0.657702, 0.990103", \
            "0.181115, 0.262772, 0.307639, 0.379914, 0.499973, 0.699564, 1.03219", \
            "0.231437, 0.322381, 0.367663, 0.439836, 0.559781, 0.759513, 1.09234", \
            "0.295186, 0.403897, 0.450731, 0.522882, 0.642616, 0.842076, 1.1746", \
            "0.371671, 0.509362, 0.56208, 0.63597, 0.755592, 0.954902, 1.28736" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024325, 0.111285, 0.172075, 0.274072, 0.447233, 0.736457, 1.2191", \
            "0.0263381, 0.111871, 0.172305, 0.274137, 0.447029, 0.736383, 1.21899", \
            "0.029353, 0.113002, 0.17306, 0.27456, 0.447334, 0.736444, 1.21905", \
            "0.0353575, 0.115574, 0.174619, 0.275514, 0.447745, 0.736894, 1.21916", \
            "0.0454406, 0.121588, 0.178025, 0.277159, 0.44881, 0.737622, 1.21986", \
            "0.060594, 0.135921, 0.186874, 0.280995, 0.450169, 0.738576, 1.22076", \
            "0.083267, 0.166568, 0.209658, 0.293748, 0.455504, 0.740999, 1.22232" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0840703, 0.149087, 0.186137, 0.244088, 0.339853, 0.499057, 0.764083", \
            "0.119558, 0.185256, 0.222408, 0.280402, 0.376195, 0.535444, 0.800358", \
            "0.148281, 0.215944, 0.25327, 0.31136, 0.40705, 0.566403, 0.831416", \
            "0.192221, 0.264938, 0.302741, 0.361045, 0.456792, 0.616059, 0.88115", \
            "0.25394, 0.336949, 0.375942, 0.434612, 0.530569, 0.689853, 0.95488", \
            "0.337256, 0.438272, 0.480109, 0.53994, 0.63582, 0.79514, 1.06001", \
            "0.44963, 0.57877, 0.62708, 0.69061, 0.78762, 0.94665, 1.21148" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219116, 0.089061, 0.133748, 0.208281, 0.335465, 0.550523, 0.90968", \
            "0.023214, 0.089464, 0.13394, 0.208326, 0.335444, 0.550525, 0.909511", \
            "0.025935, 0.090817, 0.134737, 0.208584, 0.335535, 0.550511, 0.90988", \
            "0.031812, 0.09458, 0.137258, 0.21, 0.336211, 0.550755, 0.90978", \
            "0.042233, 0.10308, 0.143135, 0.213295, 0.337969, 0.551769, 0.91019", \
            "0.057899, 0.12017, 0.155745, 0.220716, 0.341497, 0.55345, 0.91181", \
            "0.08185, 0.15176, 0.18172, 0.23782, 0.35065, 0.55777, 0.9144" \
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
            "0.0886802, 0.1635, 0.207935, 0.279921, 0.399734, 0.599227, 0.931825", \
            "0.12051, 0.196041, 0.240574, 0.312609, 0.432506, 0.632103, 0.964544", \
            "0.144598, 0.22169, 0.266357, 0.338337, 0.458371, 0.657939, 0.990374", \
            "0.181568, 0.262173, 0.307082, 0.379256, 0.499287, 0.698729, 1.03137", \
            "0.232894, 0.321246, 0.366733, 0.438987, 0.558897, 0.758507, 1.09113", \
            "0.298203, 0.402257, 0.449311, 0.521863, 0.641868, 0.841339, 1.17371", \
            "0.378152, 0.508827, 0.561127, 0.635738, 0.756005, 0.955478, 1.28798" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243335, 0.1113, 0.172074, 0.274073, 0.447195, 0.736456, 1.21908", \
            "0.0255919, 0.11169, 0.172231, 0.27412, 0.447241, 0.736427, 1.21896", \
            "0.0276326, 0.112615, 0.172791, 0.27439, 0.447109, 0.73639, 1.21907", \
            "0.0319367, 0.114837, 0.174167, 0.275133, 0.44764, 0.73665, 1.21916", \
            "0.0402766, 0.119973, 0.177274, 0.276702, 0.448257, 0.737135, 1.21936", \
            "0.054101, 0.132134, 0.185119, 0.280583, 0.449824, 0.737962, 1.22011", \
            "0.074587, 0.158691, 0.205022, 0.292105, 0.455185, 0.740539, 1.2217" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904689, 0.157015, 0.194015, 0.252016, 0.347892, 0.50711, 0.772217", \
            "0.127296, 0.194281, 0.231334, 0.289381, 0.385165, 0.544599, 0.809695", \
            "0.157783, 0.226383, 0.263573, 0.321681, 0.41762, 0.576963, 0.842112", \
            "0.205369, 0.27835, 0.315964, 0.374236, 0.470137, 0.629513, 0.89453", \
            "0.273293, 0.355691, 0.394321, 0.452967, 0.548953, 0.708316, 0.97364", \
            "0.365374, 0.464552, 0.505687, 0.565329, 0.66134, 0.82068, 1.08564", \
            "0.48993, 0.61471, 0.66146, 0.72418, 0.82101, 0.98003, 1.24488" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229775, 0.089875, 0.134148, 0.208371, 0.335698, 0.550687, 0.910047", \
            "0.02398, 0.090135, 0.134206, 0.208295, 0.335658, 0.550805, 0.910067", \
            "0.026271, 0.091235, 0.13487, 0.208641, 0.335822, 0.550841, 0.910126", \
            "0.031653, 0.094435, 0.136944, 0.209836, 0.336221, 0.551108, 0.90982", \
            "0.041544, 0.10206, 0.142204, 0.212749, 0.33784, 0.551892, 0.91072", \
            "0.056979, 0.117633, 0.15357, 0.219379, 0.341105, 0.55382, 0.9121", \
            "0.07931, 0.14586, 0.17648, 0.23431, 0.34918, 0.5575, 0.91403" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838272, 0.00882741, 0.00889194, 0.00893592, 0.0089658, 0.00897325, 0.00898981", \
            "0.00823278, 0.00863091, 0.00870564, 0.00876087, 0.0087978, 0.00882241, 0.00883741", \
            "0.00821067, 0.00857043, 0.00864879, 0.00870972, 0.0087546, 0.00878371, 0.00880171", \
            "0.00827976, 0.00857766, 0.00865578, 0.00872235, 0.0087744, 0.00881191, 0.00883681", \
            "0.00857205, 0.008766, 0.00884022, 0.00890493, 0.0089628, 0.00900751, 0.00903871", \
            "0.0093456, 0.00936564, 0.00942738, 0.0094809, 0.0095382, 0.00958681, 0.00962371", \
            "0.0111786, 0.0108828, 0.0109082, 0.0109561, 0.0109947, 0.0110412, 0.0110817" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773577, 0.0081753, 0.00824463, 0.00829845, 0.0083388, 0.00837775, 0.00839491", \
            "0.00762822, 0.00802944, 0.00811206, 0.00817443, 0.0082224, 0.00825631, 0.00828421", \
            "0.00762006, 0.00798474, 0.00807207, 0.00814098, 0.0081957, 0.00823321, 0.00826351", \
            "0.00769695, 0.00799314, 0.00808491, 0.00816201, 0.0082242, 0.00826831, 0.00829891", \
            "0.00799155, 0.0081687, 0.00825357, 0.00833415, 0.0084024, 0.00845491, 0.00849301", \
            "0.00878205, 0.00875871, 0.00882378, 0.00889698, 0.0089676, 0.00902641, 0.00907021", \
            "0.0105873, 0.0102392, 0.0102631, 0.0103054, 0.0103608, 0.0104142, 0.0104598" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00828162, 0.00872154, 0.00878193, 0.00882105, 0.008844, 0.00885535, 0.00886141", \
            "0.00817026, 0.00858759, 0.00865845, 0.00870744, 0.008739, 0.00875581, 0.00876571", \
            "0.00813219, 0.00852243, 0.00859839, 0.00865404, 0.0086916, 0.00871411, 0.00872701", \
            "0.00813606, 0.00847437, 0.00855276, 0.00861633, 0.0086631, 0.00869371, 0.00871171", \
            "0.00828891, 0.00853662, 0.00861354, 0.00868518, 0.0087384, 0.00877711, 0.00880441", \
            "0.00885555, 0.00894798, 0.00901233, 0.00907662, 0.0091353, 0.00918241, 0.00921751", \
            "0.0103747, 0.0101978, 0.0102322, 0.0102769, 0.010323, 0.0103695, 0.0104082" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00778848, 0.00823548, 0.0083127, 0.00836883, 0.0084084, 0.00843595, 0.00845611", \
            "0.0076944, 0.00810168, 0.00818538, 0.00824814, 0.0082941, 0.00832471, 0.00834931", \
            "0.0076968, 0.00806526, 0.00815286, 0.00822258, 0.0082767, 0.00831091, 0.00833761", \
            "0.0077973, 0.00809796, 0.00818352, 0.00826041, 0.0083235, 0.00836521, 0.00839551", \
            "0.00813327, 0.00830796, 0.00839022, 0.00846912, 0.0085362, 0.00858811, 0.00862531", \
            "0.0089592, 0.0089334, 0.00899853, 0.00907101, 0.0091383, 0.00919621, 0.00923971", \
            "0.0107876, 0.0104365, 0.0104635, 0.0105081, 0.0105654, 0.0106191, 0.0106608" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00552753;
      rise_capacitance : 0.00550199;
      rise_capacitance_range (0.00526167, 0.00571291);
      fall_capacitance : 0.00555308;
      fall_capacitance_range (0.00530961, 0.00576751);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00647324;
      rise_capacitance : 0.00652153;
      rise_capacitance_range (0.00647015, 0.00656755);
      fall_capacitance : 0.00642495;
      fall_capacitance_range (0.00634583, 0.00647125);
    }
  }
}
