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
            "0.132225, 0.241137, 0.309475, 0.421784, 0.609344, 0.92123, 1.44124", \
            "0.169383, 0.278412, 0.346835, 0.459165, 0.64685, 0.958641, 1.47876", \
            "0.198759, 0.308674, 0.377156, 0.489595, 0.67723, 0.989579, 1.50924", \
            "0.246684, 0.359269, 0.427904, 0.540432, 0.727802, 1.0399, 1.56074", \
            "0.318224, 0.436827, 0.505628, 0.618319, 0.806164, 1.11872, 1.63896", \
            "0.414176, 0.546896, 0.616411, 0.728863, 0.91697, 1.22934, 1.74981", \
            "0.533642, 0.6954, 0.767919, 0.881231, 1.06877, 1.38078, 1.90136" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034924, 0.16701, 0.262945, 0.422975, 0.690822, 1.13884, 1.88486", \
            "0.035491, 0.167237, 0.263063, 0.423194, 0.691097, 1.13905, 1.88578", \
            "0.0370277, 0.167586, 0.263411, 0.423246, 0.691867, 1.1373, 1.88527", \
            "0.040876, 0.169235, 0.26415, 0.423825, 0.69171, 1.13986, 1.88395", \
            "0.0493794, 0.172838, 0.265933, 0.42446, 0.692935, 1.13978, 1.8825", \
            "0.066047, 0.182056, 0.271748, 0.427782, 0.694731, 1.13964, 1.88594", \
            "0.093134, 0.205165, 0.286993, 0.435958, 0.698005, 1.14287, 1.88825" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177278, 0.286326, 0.346792, 0.443711, 0.604345, 0.870395, 1.31363", \
            "0.208189, 0.31715, 0.377722, 0.474769, 0.635303, 0.901359, 1.34445", \
            "0.239837, 0.349187, 0.409799, 0.506889, 0.667296, 0.934147, 1.37672", \
            "0.294931, 0.406183, 0.467166, 0.564425, 0.725234, 0.991729, 1.43469", \
            "0.379105, 0.495314, 0.556834, 0.654713, 0.815794, 1.0824, 1.52597", \
            "0.494889, 0.622218, 0.684605, 0.782708, 0.94402, 1.2115, 1.65516", \
            "0.6453, 0.79416, 0.85886, 0.95763, 1.11865, 1.38571, 1.82933" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427929, 0.147801, 0.221804, 0.347057, 0.559462, 0.915851, 1.51007", \
            "0.042845, 0.147843, 0.221822, 0.3471, 0.559495, 0.915872, 1.51028", \
            "0.043894, 0.148226, 0.222061, 0.347212, 0.559705, 0.915587, 1.51022", \
            "0.04743, 0.150195, 0.223518, 0.348117, 0.560165, 0.915888, 1.51018", \
            "0.056861, 0.154858, 0.227136, 0.350733, 0.562274, 0.916905, 1.5105", \
            "0.074067, 0.164649, 0.233824, 0.355378, 0.56562, 0.92029, 1.51297", \
            "0.1006, 0.18628, 0.24875, 0.36433, 0.57053, 0.9237, 1.51705" \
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
            "0.231321, 0.332868, 0.40053, 0.512485, 0.699841, 1.0123, 1.53243", \
            "0.271474, 0.372911, 0.440529, 0.552426, 0.739895, 1.05225, 1.57252", \
            "0.308211, 0.40915, 0.476746, 0.588682, 0.776121, 1.0884, 1.6084", \
            "0.37075, 0.469819, 0.537244, 0.649125, 0.836404, 1.14875, 1.66916", \
            "0.468174, 0.562762, 0.629855, 0.741336, 0.92853, 1.24076, 1.76111", \
            "0.608552, 0.695202, 0.761528, 0.872571, 1.05931, 1.37126, 1.89133", \
            "0.80054, 0.87599, 0.94094, 1.05108, 1.23713, 1.54873, 2.06871" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373538, 0.168179, 0.263553, 0.422929, 0.690753, 1.13753, 1.88196", \
            "0.037332, 0.168177, 0.263512, 0.422932, 0.690844, 1.13755, 1.88205", \
            "0.037405, 0.168179, 0.263541, 0.422906, 0.69083, 1.1375, 1.88186", \
            "0.037705, 0.168216, 0.263593, 0.422975, 0.690808, 1.13745, 1.88226", \
            "0.038786, 0.168389, 0.263611, 0.422987, 0.690884, 1.13753, 1.88246", \
            "0.042204, 0.169091, 0.263897, 0.422959, 0.69074, 1.13747, 1.88234", \
            "0.05025, 0.17103, 0.26505, 0.4236, 0.69079, 1.13732, 1.88263" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228754, 0.316026, 0.373523, 0.468431, 0.627755, 0.89312, 1.33568", \
            "0.267111, 0.35413, 0.411638, 0.506668, 0.665957, 0.93144, 1.3738", \
            "0.300979, 0.387287, 0.444676, 0.539515, 0.69888, 0.96427, 1.40646", \
            "0.357341, 0.441522, 0.498709, 0.593406, 0.752474, 1.01785, 1.46059", \
            "0.443619, 0.523301, 0.580092, 0.674595, 0.833472, 1.09819, 1.54046", \
            "0.565942, 0.638068, 0.694041, 0.787876, 0.946371, 1.21103, 1.65314", \
            "0.726776, 0.788598, 0.843272, 0.936341, 1.09421, 1.35824, 1.80023" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330826, 0.136901, 0.212612, 0.339555, 0.553135, 0.910042, 1.50412", \
            "0.0331624, 0.136939, 0.212614, 0.339582, 0.553353, 0.909754, 1.50372", \
            "0.0333599, 0.136988, 0.212619, 0.339566, 0.553192, 0.909664, 1.50413", \
            "0.0338771, 0.13697, 0.212487, 0.339346, 0.553255, 0.909917, 1.50414", \
            "0.03528, 0.137269, 0.212525, 0.339218, 0.552867, 0.909357, 1.50427", \
            "0.038777, 0.138371, 0.213013, 0.339429, 0.5528, 0.909328, 1.50368", \
            "0.046128, 0.141382, 0.214849, 0.340484, 0.553327, 0.909471, 1.50318" \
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
            "0.143881, 0.253869, 0.322555, 0.435111, 0.622939, 0.935076, 1.45627", \
            "0.182058, 0.292213, 0.36089, 0.473324, 0.660977, 0.974135, 1.49401", \
            "0.213081, 0.324031, 0.392814, 0.505456, 0.693227, 1.00605, 1.5259", \
            "0.264447, 0.377564, 0.446393, 0.559059, 0.747079, 1.05983, 1.5803", \
            "0.342718, 0.461101, 0.530173, 0.643113, 0.831227, 1.14405, 1.66442", \
            "0.45071, 0.581428, 0.651067, 0.763773, 0.95219, 1.26463, 1.78473", \
            "0.589627, 0.74585, 0.817793, 0.931122, 1.11901, 1.43129, 1.95197" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362012, 0.168071, 0.26362, 0.423242, 0.692473, 1.13973, 1.88684", \
            "0.0366474, 0.168204, 0.26389, 0.423951, 0.692414, 1.13908, 1.88553", \
            "0.0379501, 0.168511, 0.263802, 0.423422, 0.691481, 1.14028, 1.88606", \
            "0.0413544, 0.169732, 0.265069, 0.423719, 0.692236, 1.14038, 1.88741", \
            "0.0488913, 0.172861, 0.266396, 0.425369, 0.692351, 1.13893, 1.88689", \
            "0.063994, 0.180894, 0.271545, 0.428076, 0.694778, 1.14218, 1.88653", \
            "0.089016, 0.200818, 0.284373, 0.434544, 0.698688, 1.14206, 1.88929" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183919, 0.293371, 0.354027, 0.451054, 0.611874, 0.878084, 1.32155", \
            "0.215419, 0.324812, 0.385529, 0.482795, 0.643584, 0.909825, 1.35337", \
            "0.243544, 0.35323, 0.41398, 0.511277, 0.672023, 0.938451, 1.38207", \
            "0.292579, 0.404087, 0.465112, 0.562559, 0.723277, 0.990172, 1.43331", \
            "0.36972, 0.486245, 0.54797, 0.645728, 0.806962, 1.07346, 1.51696", \
            "0.479192, 0.606664, 0.669719, 0.768216, 0.9294, 1.19633, 1.64039", \
            "0.62546, 0.7735, 0.83976, 0.93981, 1.1014, 1.36813, 1.81143" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427643, 0.14781, 0.22181, 0.347027, 0.559466, 0.915879, 1.51005", \
            "0.042794, 0.147835, 0.221817, 0.34708, 0.559507, 0.915865, 1.51014", \
            "0.043558, 0.148078, 0.222018, 0.347163, 0.559736, 0.915841, 1.51011", \
            "0.046079, 0.149677, 0.223029, 0.347811, 0.560065, 0.915895, 1.51018", \
            "0.052739, 0.153985, 0.226316, 0.349911, 0.561354, 0.916308, 1.51043", \
            "0.066274, 0.163654, 0.233291, 0.354435, 0.56409, 0.91854, 1.51165", \
            "0.08953, 0.18393, 0.24877, 0.36471, 0.57013, 0.92198, 1.51459" \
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
            "0.234858, 0.335143, 0.402683, 0.514382, 0.701513, 1.0136, 1.53379", \
            "0.274631, 0.374899, 0.442408, 0.554124, 0.741334, 1.05327, 1.57312", \
            "0.312072, 0.411961, 0.479524, 0.591218, 0.778406, 1.09039, 1.61042", \
            "0.377169, 0.475632, 0.543023, 0.654709, 0.841791, 1.15391, 1.67408", \
            "0.480262, 0.575118, 0.642159, 0.75369, 0.940676, 1.25266, 1.77264", \
            "0.630325, 0.718376, 0.784815, 0.895785, 1.08249, 1.39421, 1.91388", \
            "0.8354, 0.91353, 0.97884, 1.08907, 1.27517, 1.58665, 2.10628" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364561, 0.167211, 0.262656, 0.422246, 0.690114, 1.13691, 1.88142", \
            "0.036466, 0.167194, 0.262668, 0.422219, 0.690031, 1.1367, 1.88149", \
            "0.036599, 0.167212, 0.262677, 0.422137, 0.690121, 1.1368, 1.88147", \
            "0.037093, 0.167294, 0.262731, 0.422247, 0.690164, 1.1369, 1.88137", \
            "0.038605, 0.167566, 0.262792, 0.422146, 0.690056, 1.13673, 1.88176", \
            "0.042432, 0.168381, 0.263204, 0.422297, 0.68997, 1.13679, 1.8812", \
            "0.05077, 0.17034, 0.2644, 0.42296, 0.69018, 1.13667, 1.88128" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235813, 0.323034, 0.380502, 0.475389, 0.634725, 0.899942, 1.34191", \
            "0.273796, 0.36097, 0.418448, 0.513473, 0.672743, 0.938245, 1.38039", \
            "0.306239, 0.392998, 0.450462, 0.545477, 0.704619, 0.970237, 1.41225", \
            "0.361151, 0.44686, 0.504246, 0.599082, 0.758205, 1.02358, 1.46581", \
            "0.447031, 0.530062, 0.587156, 0.68196, 0.840997, 1.10598, 1.54837", \
            "0.571317, 0.648942, 0.70547, 0.799982, 0.95879, 1.22375, 1.66618", \
            "0.739133, 0.8077, 0.863233, 0.956817, 1.11517, 1.37958, 1.82218" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330594, 0.136817, 0.212511, 0.339371, 0.553145, 0.909427, 1.50404", \
            "0.0330887, 0.136952, 0.212547, 0.339512, 0.553269, 0.909847, 1.50366", \
            "0.0332336, 0.13697, 0.212526, 0.339607, 0.553142, 0.910071, 1.50425", \
            "0.0337098, 0.137126, 0.212636, 0.339569, 0.553335, 0.909992, 1.50433", \
            "0.034855, 0.137445, 0.212768, 0.339557, 0.553325, 0.909708, 1.50439", \
            "0.037508, 0.138279, 0.213254, 0.33987, 0.553307, 0.90995, 1.50426", \
            "0.043643, 0.140503, 0.214447, 0.340373, 0.553514, 0.91003, 1.50426" \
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
            "0.00683923, 0.00722413, 0.00727621, 0.00731325, 0.00734311, 0.00737688, 0.00741972", \
            "0.00667514, 0.0070328, 0.00709259, 0.00713652, 0.00716879, 0.00720098, 0.0072466", \
            "0.00659571, 0.00692629, 0.00699196, 0.00704108, 0.00707728, 0.00711177, 0.00715324", \
            "0.00653502, 0.00682574, 0.00689485, 0.00695385, 0.00699692, 0.007033, 0.00707088", \
            "0.00655771, 0.00678055, 0.00685294, 0.00691954, 0.00697421, 0.00701647, 0.00705203", \
            "0.00683501, 0.00695041, 0.00701061, 0.00708135, 0.00714395, 0.00719667, 0.00723743", \
            "0.00780236, 0.00775381, 0.00779162, 0.00784736, 0.00790564, 0.00796668, 0.00802159" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00638216, 0.00677652, 0.00685449, 0.00691714, 0.00696809, 0.00700457, 0.00703904", \
            "0.00624254, 0.00659587, 0.00667826, 0.00673798, 0.00679424, 0.0068359, 0.00687391", \
            "0.00622048, 0.00653662, 0.00661729, 0.00668571, 0.00674832, 0.00679649, 0.0068426", \
            "0.00626829, 0.0065218, 0.00660224, 0.00667905, 0.00674322, 0.00679679, 0.00684495", \
            "0.006483, 0.00664292, 0.00671913, 0.00679541, 0.0068629, 0.00692514, 0.00697532", \
            "0.00706377, 0.00708281, 0.00714369, 0.00721248, 0.00728253, 0.00734673, 0.00740387", \
            "0.00837498, 0.00820169, 0.00823815, 0.00828924, 0.00835578, 0.00842034, 0.00847233" \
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
            "0.00614702, 0.00649902, 0.00655261, 0.00659612, 0.00663647, 0.00667693, 0.00671765", \
            "0.00608458, 0.00641777, 0.0064752, 0.00652069, 0.00656038, 0.00660041, 0.00664836", \
            "0.0060581, 0.0063743, 0.00643663, 0.00648611, 0.00652951, 0.00656732, 0.0066072", \
            "0.00605272, 0.0063344, 0.00640104, 0.00645597, 0.00649792, 0.00653391, 0.00657603", \
            "0.00611679, 0.00634315, 0.00641081, 0.00647052, 0.00651919, 0.00656096, 0.00659217", \
            "0.00635999, 0.00648881, 0.00654946, 0.00661227, 0.00666769, 0.00671091, 0.00674579", \
            "0.0070169, 0.00698704, 0.00703152, 0.00708571, 0.00713911, 0.00718854, 0.00722477" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666603, 0.00701474, 0.0070622, 0.00709531, 0.00712028, 0.00714642, 0.0071772", \
            "0.00656168, 0.00688944, 0.00694325, 0.00698144, 0.00700882, 0.00703345, 0.00706254", \
            "0.00651486, 0.00682442, 0.00688121, 0.00692436, 0.00695542, 0.00698009, 0.00700922", \
            "0.00649455, 0.00677409, 0.0068346, 0.00688273, 0.00691883, 0.00694566, 0.00697293", \
            "0.00655741, 0.00678905, 0.00684819, 0.00690079, 0.00694255, 0.00697465, 0.00700149", \
            "0.00681213, 0.0069639, 0.00701775, 0.00707062, 0.00711751, 0.00715452, 0.00718481", \
            "0.007483, 0.0074954, 0.00753631, 0.0075837, 0.00763024, 0.00767238, 0.00770618" \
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
            "0.00789298, 0.00825254, 0.0083144, 0.00836233, 0.00840577, 0.00844534, 0.00851153", \
            "0.00779953, 0.00813446, 0.00819888, 0.00824862, 0.00829075, 0.00832838, 0.00838998", \
            "0.00775911, 0.00807042, 0.0081383, 0.00819371, 0.00823382, 0.00827589, 0.00832086", \
            "0.00773105, 0.00799881, 0.00807048, 0.00813194, 0.0081801, 0.00821822, 0.00826249", \
            "0.0077656, 0.00796593, 0.00803754, 0.00810521, 0.00816327, 0.0082092, 0.00824909", \
            "0.00801574, 0.00812485, 0.00817351, 0.00824561, 0.00830886, 0.00836753, 0.00840947", \
            "0.00892211, 0.0088707, 0.00890278, 0.00894669, 0.00900999, 0.00907061, 0.00912784" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00638003, 0.00679777, 0.00688476, 0.00696187, 0.00702615, 0.00708458, 0.0071357", \
            "0.00627614, 0.00665011, 0.00673647, 0.00680652, 0.00686949, 0.00692665, 0.00697983", \
            "0.00625374, 0.00659798, 0.00668111, 0.00675214, 0.00681289, 0.00688117, 0.00693124", \
            "0.00625332, 0.00654576, 0.00662918, 0.00670667, 0.00677024, 0.00682806, 0.00688532", \
            "0.00633564, 0.00654119, 0.00662322, 0.00669932, 0.00676678, 0.00682605, 0.00688049", \
            "0.00666817, 0.00675573, 0.00681957, 0.00689631, 0.00696777, 0.00703324, 0.00708421", \
            "0.0076972, 0.00761179, 0.00765311, 0.00771306, 0.00778068, 0.00784238, 0.00789237" \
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
            "0.00620323, 0.00656152, 0.00661987, 0.00666644, 0.00670532, 0.0067425, 0.00677734", \
            "0.00613765, 0.00647664, 0.00653933, 0.00658258, 0.00662088, 0.00665734, 0.00669723", \
            "0.00611084, 0.00643022, 0.006494, 0.00654332, 0.00658378, 0.00662267, 0.00665905", \
            "0.00610911, 0.00639504, 0.00646174, 0.00651656, 0.0065584, 0.00659515, 0.00663463", \
            "0.00619067, 0.00641688, 0.00648469, 0.00654742, 0.00659479, 0.0066344, 0.00666858", \
            "0.00646208, 0.00659357, 0.0066553, 0.00671484, 0.00677029, 0.00681378, 0.00684839", \
            "0.00713732, 0.0071167, 0.00716074, 0.0072128, 0.00726682, 0.00731247, 0.00735113" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657921, 0.00692167, 0.00696662, 0.00699594, 0.0070169, 0.00703595, 0.00705326", \
            "0.0065043, 0.00683984, 0.00689025, 0.00692406, 0.00694647, 0.00696617, 0.00698991", \
            "0.00646679, 0.00679067, 0.00684473, 0.00688267, 0.0069079, 0.00692793, 0.00695064", \
            "0.00643217, 0.00673429, 0.00679427, 0.00683694, 0.00686807, 0.00688945, 0.00691029", \
            "0.00643684, 0.00669544, 0.00675663, 0.00680767, 0.00684508, 0.00687097, 0.00689295", \
            "0.00656776, 0.00675573, 0.00681514, 0.00687001, 0.00691528, 0.00694986, 0.00697367", \
            "0.00704457, 0.0071151, 0.00716036, 0.00721097, 0.00726169, 0.00729816, 0.00732899" \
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
            "0.131274, 0.248302, 0.317711, 0.430167, 0.617925, 0.930181, 1.44958", \
            "0.169591, 0.286846, 0.356306, 0.468889, 0.656635, 0.968545, 1.48911", \
            "0.201827, 0.320559, 0.390121, 0.502725, 0.690523, 1.00229, 1.52312", \
            "0.253007, 0.375656, 0.445494, 0.558211, 0.745768, 1.05832, 1.57827", \
            "0.32689, 0.458948, 0.529169, 0.641987, 0.830086, 1.14252, 1.66188", \
            "0.424713, 0.577651, 0.649018, 0.761659, 0.949381, 1.26176, 1.78174", \
            "0.545951, 0.737979, 0.81396, 0.927177, 1.11429, 1.42582, 1.946" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038346, 0.172539, 0.266103, 0.423267, 0.690317, 1.13665, 1.88156", \
            "0.0394949, 0.172632, 0.26614, 0.423404, 0.690208, 1.13704, 1.88088", \
            "0.0421018, 0.173665, 0.26661, 0.423505, 0.690311, 1.13708, 1.88147", \
            "0.0484464, 0.176009, 0.268195, 0.424359, 0.690528, 1.13695, 1.88132", \
            "0.0609096, 0.181697, 0.271612, 0.426185, 0.691979, 1.13802, 1.88231", \
            "0.081675, 0.195818, 0.279654, 0.430029, 0.693836, 1.13944, 1.88378", \
            "0.112881, 0.229316, 0.30183, 0.440655, 0.697795, 1.14176, 1.8857" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127046, 0.232032, 0.292908, 0.389088, 0.548684, 0.814291, 1.25592", \
            "0.166018, 0.271039, 0.332044, 0.428302, 0.588008, 0.853664, 1.29502", \
            "0.201471, 0.307804, 0.368868, 0.465196, 0.62492, 0.890582, 1.33259", \
            "0.260474, 0.370891, 0.432235, 0.528595, 0.688385, 0.953854, 1.39611", \
            "0.348711, 0.469485, 0.531711, 0.628364, 0.788125, 1.05314, 1.49566", \
            "0.470555, 0.612558, 0.677106, 0.774421, 0.9339, 1.19936, 1.64202", \
            "0.63281, 0.81217, 0.88272, 0.9824, 1.14203, 1.40705, 1.84851" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347287, 0.144972, 0.219098, 0.34284, 0.553929, 0.909867, 1.50412", \
            "0.035262, 0.145094, 0.219233, 0.34281, 0.553889, 0.909884, 1.5041", \
            "0.037368, 0.145775, 0.219487, 0.342882, 0.553804, 0.909621, 1.50409", \
            "0.043161, 0.148529, 0.221059, 0.343603, 0.554162, 0.909796, 1.50394", \
            "0.055348, 0.156114, 0.226055, 0.346282, 0.55532, 0.910255, 1.50417", \
            "0.077002, 0.173714, 0.237974, 0.352819, 0.55872, 0.91239, 1.50519", \
            "0.10937, 0.20973, 0.26474, 0.36837, 0.56629, 0.91617, 1.50802" \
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
            "0.138411, 0.255403, 0.324804, 0.437124, 0.624949, 0.936765, 1.4575", \
            "0.175865, 0.293068, 0.362496, 0.475052, 0.662808, 0.974983, 1.49504", \
            "0.206926, 0.325318, 0.394897, 0.507523, 0.695163, 1.00765, 1.52715", \
            "0.257998, 0.379749, 0.449549, 0.562249, 0.749678, 1.06234, 1.58245", \
            "0.33503, 0.464431, 0.534739, 0.647538, 0.835457, 1.14799, 1.667", \
            "0.440301, 0.586819, 0.658505, 0.771505, 0.959338, 1.27152, 1.79125", \
            "0.573407, 0.753968, 0.829975, 0.944105, 1.13175, 1.44343, 1.96316" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383369, 0.172561, 0.266159, 0.423397, 0.690216, 1.13708, 1.88165", \
            "0.0390045, 0.172665, 0.266097, 0.423417, 0.690221, 1.1369, 1.88101", \
            "0.0407579, 0.173287, 0.266491, 0.423537, 0.690307, 1.13657, 1.88193", \
            "0.0449634, 0.175338, 0.267664, 0.424031, 0.690305, 1.13663, 1.88193", \
            "0.0541246, 0.180088, 0.270696, 0.425484, 0.691377, 1.13755, 1.88205", \
            "0.071545, 0.191747, 0.277869, 0.42917, 0.692821, 1.1382, 1.88268", \
            "0.099762, 0.219735, 0.296658, 0.438983, 0.697129, 1.14075, 1.88474" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136396, 0.243603, 0.304418, 0.400653, 0.560492, 0.826074, 1.26851", \
            "0.17644, 0.283633, 0.344488, 0.440753, 0.600473, 0.866248, 1.30876", \
            "0.213366, 0.321487, 0.382433, 0.478823, 0.638549, 0.904367, 1.34673", \
            "0.275835, 0.387379, 0.448525, 0.544974, 0.705041, 0.970724, 1.41324", \
            "0.370986, 0.491726, 0.553553, 0.650359, 0.810235, 1.07576, 1.51819", \
            "0.504484, 0.6446, 0.708479, 0.805731, 0.96545, 1.23112, 1.67389", \
            "0.68285, 0.85757, 0.92681, 1.02614, 1.18595, 1.45144, 1.89311" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362996, 0.146117, 0.219709, 0.34309, 0.55431, 0.910447, 1.50432", \
            "0.036549, 0.14619, 0.219663, 0.34302, 0.554369, 0.910366, 1.5047", \
            "0.038305, 0.146661, 0.219777, 0.343146, 0.55445, 0.910394, 1.50476", \
            "0.043353, 0.148883, 0.22113, 0.343717, 0.554663, 0.910492, 1.50447", \
            "0.054817, 0.15556, 0.225467, 0.346013, 0.555864, 0.910657, 1.50497", \
            "0.074988, 0.171297, 0.236081, 0.351787, 0.55863, 0.91286, 1.50608", \
            "0.1064, 0.20403, 0.26008, 0.36589, 0.5656, 0.91633, 1.50846" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666603, 0.00701474, 0.0070622, 0.00709531, 0.00712028, 0.00714642, 0.0071772", \
            "0.00656168, 0.00688944, 0.00694325, 0.00698144, 0.00700882, 0.00703345, 0.00706254", \
            "0.00651486, 0.00682442, 0.00688121, 0.00692436, 0.00695542, 0.00698009, 0.00700922", \
            "0.00649455, 0.00677409, 0.0068346, 0.00688273, 0.00691883, 0.00694566, 0.00697293", \
            "0.00655741, 0.00678905, 0.00684819, 0.00690079, 0.00694255, 0.00697465, 0.00700149", \
            "0.00681213, 0.0069639, 0.00701775, 0.00707062, 0.00711751, 0.00715452, 0.00718481", \
            "0.007483, 0.0074954, 0.00753631, 0.0075837, 0.00763024, 0.00767238, 0.00770618" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614702, 0.00649902, 0.00655261, 0.00659612, 0.00663647, 0.00667693, 0.00671765", \
            "0.00608458, 0.00641777, 0.0064752, 0.00652069, 0.00656038, 0.00660041, 0.00664836", \
            "0.0060581, 0.0063743, 0.00643663, 0.00648611, 0.00652951, 0.00656732, 0.0066072", \
            "0.00605272, 0.0063344, 0.00640104, 0.00645597, 0.00649792, 0.00653391, 0.00657603", \
            "0.00611679, 0.00634315, 0.00641081, 0.00647052, 0.00651919, 0.00656096, 0.00659217", \
            "0.00635999, 0.00648881, 0.00654946, 0.00661227, 0.00666769, 0.00671091, 0.00674579", \
            "0.0070169, 0.00698704, 0.00703152, 0.00708571, 0.00713911, 0.00718854, 0.00722477" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657921, 0.00692167, 0.00696662, 0.00699594, 0.0070169, 0.00703595, 0.00705326", \
            "0.0065043, 0.00683984, 0.00689025, 0.00692406, 0.00694647, 0.00696617, 0.00698991", \
            "0.00646679, 0.00679067, 0.00684473, 0.00688267, 0.0069079, 0.00692793, 0.00695064", \
            "0.00643217, 0.00673429, 0.00679427, 0.00683694, 0.00686807, 0.00688945, 0.00691029", \
            "0.00643684, 0.00669544, 0.00675663, 0.00680767, 0.00684508, 0.00687097, 0.00689295", \
            "0.00656776, 0.00675573, 0.00681514, 0.00687001, 0.00691528, 0.00694986, 0.00697367", \
            "0.00704457, 0.0071151, 0.00716036, 0.00721097, 0.00726169, 0.00729816, 0.00732899" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00620323, 0.00656152, 0.00661987, 0.00666644, 0.00670532, 0.0067425, 0.00677734", \
            "0.00613765, 0.00647664, 0.00653933, 0.00658258, 0.00662088, 0.00665734, 0.00669723", \
            "0.00611084, 0.00643022, 0.006494, 0.00654332, 0.00658378, 0.00662267, 0.00665905", \
            "0.00610911, 0.00639504, 0.00646174, 0.00651656, 0.0065584, 0.00659515, 0.00663463", \
            "0.00619067, 0.00641688, 0.00648469, 0.00654742, 0.00659479, 0.0066344, 0.00666858", \
            "0.00646208, 0.00659357, 0.0066553, 0.00671484, 0.00677029, 0.00681378, 0.00684839", \
            "0.00713732, 0.0071167, 0.00716074, 0.0072128, 0.00726682, 0.00731247, 0.00735113" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00531317;
      rise_capacitance : 0.00529227;
      rise_capacitance_range (0.00508664, 0.00549615);
      fall_capacitance : 0.00533408;
      fall_capacitance_range (0.00512574, 0.00553728);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00619836;
      rise_capacitance : 0.00624707;
      rise_capacitance_range (0.00619326, 0.00630488);
      fall_capacitance : 0.00614965;
      fall_capacitance_range (0.00605149, 0.00620341);
    }
  }
}
