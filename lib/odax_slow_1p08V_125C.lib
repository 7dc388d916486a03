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
   odax_ha_1: least delay 0.2711 ns: inputs AB 11 -> 01, CO fall (of 12 output edges: every single-input change from every input pattern, both directions)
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
      value : 1338.24;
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
            "0.132219, 0.241026, 0.309271, 0.421375, 0.608685, 0.920656, 1.44049", \
            "0.16941, 0.278359, 0.346678, 0.458851, 0.646208, 0.958209, 1.47804", \
            "0.19882, 0.308683, 0.377105, 0.489319, 0.676702, 0.988707, 1.50854", \
            "0.246789, 0.359245, 0.427814, 0.540165, 0.727652, 1.03967, 1.55952", \
            "0.318417, 0.436975, 0.505781, 0.61828, 0.805885, 1.118, 1.63787", \
            "0.414405, 0.547149, 0.616631, 0.729157, 0.916749, 1.22894, 1.74885", \
            "0.53393, 0.695623, 0.768145, 0.881401, 1.06888, 1.38093, 1.90075" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0348659, 0.166732, 0.262409, 0.421966, 0.689829, 1.13648, 1.88094", \
            "0.0354528, 0.166818, 0.262433, 0.421971, 0.689832, 1.13648, 1.88096", \
            "0.036967, 0.167371, 0.26272, 0.42209, 0.689843, 1.13649, 1.88096", \
            "0.0408273, 0.168858, 0.263622, 0.422613, 0.690131, 1.13659, 1.88095", \
            "0.0493303, 0.172454, 0.265744, 0.423835, 0.690961, 1.13712, 1.88123", \
            "0.065938, 0.181603, 0.271115, 0.42659, 0.692562, 1.13834, 1.8821", \
            "0.092992, 0.204885, 0.28653, 0.434959, 0.69664, 1.14076, 1.88386" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177298, 0.286248, 0.346712, 0.443623, 0.604024, 0.870201, 1.31299", \
            "0.208243, 0.317083, 0.377572, 0.474513, 0.634936, 0.90113, 1.34394", \
            "0.239919, 0.349187, 0.409741, 0.506732, 0.667194, 0.93341, 1.37622", \
            "0.295046, 0.406198, 0.4671, 0.564397, 0.724941, 0.991189, 1.43401", \
            "0.379308, 0.495379, 0.556878, 0.654633, 0.815673, 1.08229, 1.52512", \
            "0.495154, 0.622341, 0.684635, 0.782644, 0.94398, 1.21114, 1.65454", \
            "0.64564, 0.7943, 0.85895, 0.95758, 1.11856, 1.38545, 1.82932" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427241, 0.147672, 0.221667, 0.346824, 0.559248, 0.915104, 1.50886", \
            "0.042783, 0.147721, 0.221692, 0.346834, 0.55925, 0.915105, 1.50887", \
            "0.043836, 0.148101, 0.221895, 0.346928, 0.559287, 0.91512, 1.50887", \
            "0.047381, 0.150029, 0.223391, 0.347869, 0.559779, 0.915272, 1.50894", \
            "0.056496, 0.154679, 0.226922, 0.350555, 0.561782, 0.91654, 1.50954", \
            "0.073793, 0.164441, 0.233584, 0.355, 0.56518, 0.91961, 1.51197", \
            "0.10022, 0.18545, 0.24853, 0.36395, 0.57009, 0.92326, 1.51586" \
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
            "0.231319, 0.332763, 0.400389, 0.51229, 0.699657, 1.01184, 1.53203", \
            "0.271501, 0.372867, 0.440466, 0.552334, 0.739661, 1.0518, 1.57192", \
            "0.308267, 0.409116, 0.476683, 0.588521, 0.775821, 1.08793, 1.60799", \
            "0.370855, 0.469877, 0.537308, 0.649094, 0.836358, 1.14844, 1.66845", \
            "0.468303, 0.562876, 0.629932, 0.741446, 0.928563, 1.24063, 1.76071", \
            "0.608802, 0.695498, 0.761761, 0.872714, 1.05944, 1.37125, 1.89124", \
            "0.80064, 0.87611, 0.94113, 1.0512, 1.23727, 1.54858, 2.06815" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0372978, 0.168116, 0.263467, 0.422845, 0.690613, 1.13723, 1.8817", \
            "0.037265, 0.168113, 0.263468, 0.422844, 0.690613, 1.13723, 1.8817", \
            "0.037363, 0.168128, 0.263474, 0.422846, 0.690618, 1.13723, 1.8817", \
            "0.037648, 0.168161, 0.263504, 0.422892, 0.69068, 1.13727, 1.88171", \
            "0.038738, 0.168337, 0.263523, 0.422826, 0.690673, 1.13733, 1.88181", \
            "0.04211, 0.169069, 0.263871, 0.42283, 0.69048, 1.13717, 1.88185", \
            "0.05009, 0.17101, 0.26505, 0.42352, 0.69063, 1.13692, 1.88152" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22874, 0.315919, 0.373325, 0.468248, 0.627297, 0.892464, 1.33449", \
            "0.267114, 0.354086, 0.41148, 0.506394, 0.665436, 0.9306, 1.3726", \
            "0.301021, 0.387215, 0.444561, 0.539443, 0.698463, 0.963601, 1.40554", \
            "0.357421, 0.44153, 0.49867, 0.593413, 0.752333, 1.01744, 1.4594", \
            "0.443749, 0.523399, 0.580125, 0.674547, 0.833223, 1.09815, 1.54002", \
            "0.566204, 0.638236, 0.69417, 0.788052, 0.946339, 1.2109, 1.65244", \
            "0.727259, 0.788818, 0.843526, 0.936559, 1.0943, 1.35857, 1.7999" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330333, 0.136858, 0.21246, 0.339351, 0.552924, 0.909247, 1.50322", \
            "0.0331135, 0.136871, 0.212466, 0.339353, 0.552925, 0.909243, 1.50321", \
            "0.0333114, 0.136886, 0.212466, 0.339359, 0.552922, 0.909251, 1.50322", \
            "0.0338492, 0.136915, 0.212382, 0.33922, 0.552827, 0.90921, 1.50323", \
            "0.035235, 0.137201, 0.212397, 0.339049, 0.552559, 0.908952, 1.50308", \
            "0.038694, 0.138286, 0.212949, 0.33922, 0.552416, 0.908623, 1.50266", \
            "0.045996, 0.141268, 0.214814, 0.340243, 0.553053, 0.908858, 1.50245" \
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
            "0.143881, 0.25381, 0.32235, 0.434754, 0.622353, 0.934592, 1.45468", \
            "0.182094, 0.29214, 0.360733, 0.473183, 0.66081, 0.973064, 1.49315", \
            "0.213135, 0.323966, 0.392638, 0.505134, 0.692793, 1.00506, 1.52514", \
            "0.264546, 0.377614, 0.446419, 0.559023, 0.746778, 1.05908, 1.57921", \
            "0.3429, 0.46126, 0.530283, 0.643011, 0.830859, 1.14326, 1.66342", \
            "0.451029, 0.581741, 0.651303, 0.764081, 0.951938, 1.26441, 1.78462", \
            "0.590067, 0.746209, 0.818113, 0.931363, 1.11915, 1.43151, 1.9517" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0361426, 0.167698, 0.263262, 0.422728, 0.690527, 1.13713, 1.88158", \
            "0.0365931, 0.167778, 0.263296, 0.422742, 0.690535, 1.13714, 1.88159", \
            "0.0378822, 0.168252, 0.263557, 0.422875, 0.690588, 1.13717, 1.8816", \
            "0.0412896, 0.169554, 0.264346, 0.423345, 0.690877, 1.13732, 1.88167", \
            "0.0488194, 0.172728, 0.266232, 0.424447, 0.691634, 1.13783, 1.88198", \
            "0.063836, 0.180679, 0.270902, 0.426898, 0.693073, 1.13897, 1.88281", \
            "0.088743, 0.200417, 0.283782, 0.433798, 0.696639, 1.14129, 1.8846" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184074, 0.293475, 0.354095, 0.451175, 0.611758, 0.878122, 1.3211", \
            "0.21558, 0.324958, 0.385631, 0.482773, 0.643413, 0.909853, 1.35291", \
            "0.243684, 0.353361, 0.414085, 0.511274, 0.671961, 0.93842, 1.38149", \
            "0.292736, 0.404205, 0.465194, 0.562571, 0.723335, 0.989849, 1.43294", \
            "0.36994, 0.486487, 0.548149, 0.645911, 0.806948, 1.07363, 1.51677", \
            "0.479634, 0.606988, 0.670003, 0.768374, 0.92962, 1.19649, 1.63978", \
            "0.62594, 0.77387, 0.84005, 0.94001, 1.10159, 1.36838, 1.81166" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0427235, 0.147679, 0.221669, 0.346825, 0.559249, 0.915105, 1.50886", \
            "0.042759, 0.147702, 0.221682, 0.346826, 0.559249, 0.915105, 1.50885", \
            "0.043459, 0.14796, 0.221828, 0.346902, 0.559283, 0.915118, 1.50888", \
            "0.046026, 0.1495, 0.222927, 0.347557, 0.559613, 0.915253, 1.50894", \
            "0.052595, 0.153845, 0.226097, 0.34966, 0.560925, 0.91604, 1.50936", \
            "0.066114, 0.163477, 0.233128, 0.35424, 0.56378, 0.91804, 1.51078", \
            "0.08916, 0.18331, 0.24837, 0.36431, 0.56963, 0.92166, 1.51362" \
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
            "0.234858, 0.335074, 0.402557, 0.514235, 0.70132, 1.0132, 1.53306", \
            "0.274665, 0.374867, 0.442347, 0.554024, 0.741109, 1.05298, 1.57285", \
            "0.312155, 0.411957, 0.479413, 0.591083, 0.77817, 1.09003, 1.60986", \
            "0.37733, 0.475702, 0.543045, 0.654666, 0.841727, 1.15359, 1.67337", \
            "0.480541, 0.575295, 0.642319, 0.753728, 0.94067, 1.25248, 1.77231", \
            "0.630649, 0.718676, 0.785075, 0.896034, 1.08267, 1.39426, 1.91396", \
            "0.83573, 0.91396, 0.97925, 1.08943, 1.27555, 1.58676, 2.10605" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363835, 0.167149, 0.262613, 0.422077, 0.689914, 1.13657, 1.88106", \
            "0.036415, 0.167156, 0.262614, 0.422081, 0.689913, 1.13657, 1.88108", \
            "0.036554, 0.167174, 0.262625, 0.422085, 0.689912, 1.13657, 1.88108", \
            "0.037057, 0.167246, 0.262647, 0.422085, 0.68992, 1.13657, 1.88109", \
            "0.038531, 0.167513, 0.262731, 0.422057, 0.689858, 1.13654, 1.88107", \
            "0.042346, 0.168391, 0.263173, 0.42218, 0.6898, 1.13641, 1.88099", \
            "0.05068, 0.17031, 0.26437, 0.42286, 0.69003, 1.13637, 1.88081" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235804, 0.322937, 0.380319, 0.4752, 0.634185, 0.899271, 1.34119", \
            "0.273803, 0.360876, 0.41827, 0.513175, 0.672196, 0.937324, 1.37927", \
            "0.306263, 0.392932, 0.450284, 0.545204, 0.704221, 0.96934, 1.41127", \
            "0.361212, 0.446772, 0.504078, 0.598921, 0.757912, 1.02303, 1.46496", \
            "0.447132, 0.530105, 0.587171, 0.681878, 0.840789, 1.10586, 1.5478", \
            "0.571507, 0.649042, 0.70558, 0.799934, 0.958623, 1.22355, 1.66536", \
            "0.739443, 0.807965, 0.863507, 0.957101, 1.11527, 1.3799, 1.82162" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033004, 0.136776, 0.212348, 0.339203, 0.552721, 0.908995, 1.50292", \
            "0.0330483, 0.136843, 0.212429, 0.339308, 0.552852, 0.909151, 1.50308", \
            "0.0332214, 0.136889, 0.212459, 0.339332, 0.552879, 0.909187, 1.50312", \
            "0.0336891, 0.137021, 0.212532, 0.339374, 0.552909, 0.909214, 1.50314", \
            "0.034818, 0.137372, 0.212699, 0.339451, 0.552951, 0.909245, 1.50317", \
            "0.037485, 0.138225, 0.213111, 0.339604, 0.55302, 0.909282, 1.50322", \
            "0.043575, 0.140479, 0.214426, 0.340213, 0.553224, 0.90933, 1.50323" \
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
            "0.00684595, 0.00723522, 0.007288, 0.00732263, 0.00734718, 0.00736679, 0.00738717", \
            "0.00668033, 0.00704125, 0.00710378, 0.00714821, 0.00717971, 0.00720093, 0.00722125", \
            "0.00659903, 0.00693408, 0.00700135, 0.00705293, 0.00709064, 0.00711588, 0.00714074", \
            "0.00653709, 0.00682994, 0.00690212, 0.00696249, 0.00700971, 0.00704546, 0.00707884", \
            "0.00655876, 0.00678399, 0.00685737, 0.00692536, 0.00698365, 0.00703099, 0.00706921", \
            "0.00682975, 0.00694747, 0.00701241, 0.00708173, 0.00714745, 0.00720559, 0.00725477", \
            "0.00779126, 0.00774226, 0.00778325, 0.00783872, 0.00790159, 0.00796463, 0.00802278" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00640028, 0.00679412, 0.00687192, 0.00693372, 0.00698332, 0.00702352, 0.00705986", \
            "0.0062531, 0.0066111, 0.00669187, 0.00675858, 0.00681233, 0.00685726, 0.0069006", \
            "0.00622838, 0.00654872, 0.00663212, 0.00670355, 0.00676246, 0.00681174, 0.00685197", \
            "0.00627009, 0.00652887, 0.00661308, 0.00669048, 0.00675703, 0.00681192, 0.00685866", \
            "0.0064761, 0.00664123, 0.00671941, 0.00679956, 0.00687257, 0.00693662, 0.00698921", \
            "0.0070392, 0.00706754, 0.00712947, 0.00720235, 0.00727764, 0.0073459, 0.00740705", \
            "0.00835288, 0.00817998, 0.00821255, 0.00826634, 0.00833154, 0.0083996, 0.00846391" \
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
            "0.00615347, 0.00650247, 0.00655507, 0.00659712, 0.00663124, 0.0066588, 0.00668153", \
            "0.0060885, 0.00642199, 0.00648058, 0.00652649, 0.00656212, 0.00659076, 0.00661565", \
            "0.00606063, 0.00637679, 0.00644014, 0.00649026, 0.00652945, 0.00655971, 0.00658514", \
            "0.00605238, 0.00633564, 0.00640369, 0.00645994, 0.00650407, 0.00653757, 0.00656543", \
            "0.00611236, 0.00633793, 0.00640725, 0.00646957, 0.00652054, 0.00656133, 0.00659486", \
            "0.00635234, 0.00648217, 0.00654581, 0.00660865, 0.00666526, 0.0067128, 0.00675713", \
            "0.00699797, 0.00696952, 0.00701496, 0.00706962, 0.00712372, 0.00717261, 0.00720938" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666595, 0.00701518, 0.00706278, 0.00709452, 0.00711535, 0.00712968, 0.0071408", \
            "0.00656143, 0.00688981, 0.00694379, 0.00698217, 0.00700897, 0.00702654, 0.00704279", \
            "0.00651437, 0.00682437, 0.00688167, 0.00692482, 0.00695524, 0.00697497, 0.00699311", \
            "0.00649339, 0.00677307, 0.00683315, 0.00688178, 0.00691852, 0.00694419, 0.00696854", \
            "0.00655487, 0.00678492, 0.00684549, 0.00689839, 0.00694147, 0.00697389, 0.00699689", \
            "0.00680673, 0.00695397, 0.00701056, 0.00706401, 0.00711076, 0.0071502, 0.00717914", \
            "0.00747252, 0.00747925, 0.00752656, 0.00757498, 0.00762322, 0.00766914, 0.00771428" \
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
            "0.00790292, 0.00826509, 0.00832649, 0.00837256, 0.00840778, 0.00843665, 0.00846266", \
            "0.00780622, 0.00814488, 0.00821158, 0.00826316, 0.00830248, 0.00833318, 0.00836028", \
            "0.00776367, 0.00807868, 0.00814867, 0.00820532, 0.00824935, 0.00828312, 0.0083126", \
            "0.00773132, 0.00800578, 0.00807928, 0.00814285, 0.00819438, 0.00823512, 0.00827485", \
            "0.00776179, 0.00796971, 0.00804261, 0.00811255, 0.00817418, 0.00822448, 0.00826659", \
            "0.00801351, 0.00811669, 0.00817875, 0.00824788, 0.00831582, 0.00837714, 0.0084314", \
            "0.00891228, 0.00885541, 0.00889333, 0.00894593, 0.0090087, 0.00907417, 0.00913615" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00640619, 0.00682842, 0.00691753, 0.00699254, 0.00705671, 0.00711305, 0.00716564", \
            "0.00628965, 0.00667386, 0.00676076, 0.00683432, 0.00689719, 0.00695354, 0.00701093", \
            "0.00626322, 0.00661708, 0.00670412, 0.00677924, 0.00684368, 0.00690143, 0.00695363", \
            "0.0062573, 0.0065606, 0.0066483, 0.00672713, 0.00679535, 0.00685445, 0.00690881", \
            "0.0063263, 0.00654715, 0.00663193, 0.00671411, 0.00678757, 0.00685213, 0.00690833", \
            "0.00665388, 0.00674855, 0.00681876, 0.00689604, 0.00697209, 0.00703999, 0.00709976", \
            "0.00768538, 0.00759851, 0.00764188, 0.00770172, 0.00776897, 0.00783611, 0.00789907" \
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
            "0.00620759, 0.006567, 0.00662611, 0.00667008, 0.00670252, 0.00672765, 0.00674822", \
            "0.00614018, 0.00648141, 0.00654346, 0.00659032, 0.00662503, 0.00665178, 0.00667505", \
            "0.00611182, 0.00643395, 0.00649921, 0.00655006, 0.00658831, 0.00661695, 0.00664157", \
            "0.00610868, 0.00639585, 0.00646444, 0.00652093, 0.00656482, 0.00659724, 0.00662537", \
            "0.00618678, 0.0064147, 0.00648334, 0.00654515, 0.00659587, 0.00663639, 0.00666668", \
            "0.00645363, 0.00658477, 0.00664731, 0.00670944, 0.00676489, 0.00681081, 0.00685055", \
            "0.00711971, 0.00709412, 0.00713765, 0.00719147, 0.00724387, 0.00728979, 0.00732683" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657745, 0.00691854, 0.00696283, 0.00699073, 0.00700708, 0.00701628, 0.00702254", \
            "0.00650351, 0.00683849, 0.00688879, 0.00692209, 0.00694336, 0.00695472, 0.00696503", \
            "0.00646613, 0.00678932, 0.00684316, 0.00688141, 0.00690583, 0.00691908, 0.00693236", \
            "0.00643209, 0.00673235, 0.00679124, 0.00683532, 0.00686587, 0.00688479, 0.00690401", \
            "0.00643486, 0.00669409, 0.00675498, 0.00680586, 0.006844, 0.00687102, 0.00688565", \
            "0.00656476, 0.00675236, 0.00681136, 0.00686537, 0.00690988, 0.006945, 0.006968", \
            "0.00704066, 0.00710654, 0.00715761, 0.00720775, 0.00725521, 0.00729735, 0.00733358" \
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
            "0.13127, 0.24825, 0.317619, 0.429954, 0.617323, 0.929294, 1.44906", \
            "0.169602, 0.286853, 0.35628, 0.468685, 0.656108, 0.968117, 1.4879", \
            "0.201883, 0.320576, 0.390146, 0.50258, 0.690032, 1.00206, 1.52184", \
            "0.2531, 0.375736, 0.445526, 0.558148, 0.745744, 1.05777, 1.57758", \
            "0.327049, 0.459106, 0.529292, 0.64204, 0.82976, 1.14195, 1.6618", \
            "0.425049, 0.577874, 0.649156, 0.761743, 0.949247, 1.26152, 1.78151", \
            "0.546564, 0.738253, 0.814241, 0.927387, 1.11425, 1.42598, 1.94576" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382772, 0.172367, 0.265972, 0.423115, 0.689824, 1.13626, 1.88057", \
            "0.0394232, 0.17252, 0.265994, 0.423106, 0.689825, 1.13626, 1.88056", \
            "0.0420265, 0.173475, 0.266505, 0.423306, 0.689837, 1.13625, 1.88057", \
            "0.0483229, 0.175884, 0.268016, 0.424176, 0.690308, 1.13643, 1.88057", \
            "0.0607811, 0.181589, 0.271431, 0.426056, 0.691519, 1.13723, 1.88099", \
            "0.081507, 0.195726, 0.279549, 0.42981, 0.693406, 1.13881, 1.88232", \
            "0.112639, 0.229191, 0.301715, 0.440501, 0.697444, 1.14101, 1.88427" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127047, 0.232014, 0.292878, 0.388978, 0.548362, 0.813632, 1.25556", \
            "0.166043, 0.271051, 0.33204, 0.428209, 0.587629, 0.852924, 1.29489", \
            "0.201521, 0.307817, 0.368851, 0.465051, 0.624504, 0.889815, 1.33178", \
            "0.260583, 0.370981, 0.43232, 0.52866, 0.688103, 0.953399, 1.39535", \
            "0.348868, 0.469615, 0.531828, 0.628415, 0.787971, 1.0533, 1.49513", \
            "0.470808, 0.612839, 0.677348, 0.774594, 0.93414, 1.19946, 1.64125", \
            "0.6329, 0.81229, 0.88286, 0.98251, 1.14201, 1.40689, 1.84854" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03469, 0.144918, 0.218989, 0.342597, 0.553432, 0.909071, 1.50285", \
            "0.035217, 0.145054, 0.219081, 0.342662, 0.553451, 0.909067, 1.50285", \
            "0.037315, 0.145719, 0.219346, 0.342683, 0.553447, 0.909074, 1.50285", \
            "0.043079, 0.148436, 0.220976, 0.343384, 0.553681, 0.909087, 1.50286", \
            "0.055238, 0.156064, 0.225883, 0.346001, 0.554959, 0.9097, 1.50306", \
            "0.076499, 0.173603, 0.237801, 0.35257, 0.55829, 0.91167, 1.50428", \
            "0.10897, 0.20963, 0.26466, 0.3682, 0.56586, 0.91542, 1.50702" \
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
            "0.138411, 0.255362, 0.324713, 0.437035, 0.624393, 0.936358, 1.45613", \
            "0.175881, 0.293053, 0.362463, 0.474835, 0.662224, 0.974209, 1.49398", \
            "0.206954, 0.325317, 0.394828, 0.507235, 0.694649, 1.00664, 1.52641", \
            "0.258067, 0.379761, 0.449522, 0.562056, 0.749546, 1.06154, 1.58132", \
            "0.335159, 0.464546, 0.53485, 0.647566, 0.835145, 1.14721, 1.66698", \
            "0.440515, 0.586994, 0.658643, 0.771574, 0.959113, 1.27121, 1.791", \
            "0.573791, 0.754294, 0.830254, 0.944289, 1.13166, 1.44351, 1.96317" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382894, 0.172376, 0.265975, 0.423113, 0.689827, 1.13625, 1.88056", \
            "0.0389705, 0.172482, 0.26601, 0.423124, 0.689829, 1.13625, 1.88057", \
            "0.0406901, 0.173161, 0.26634, 0.423238, 0.689836, 1.13626, 1.88056", \
            "0.0449361, 0.175133, 0.267527, 0.423827, 0.69009, 1.13635, 1.88057", \
            "0.054002, 0.180002, 0.270512, 0.425363, 0.690883, 1.1368, 1.88079", \
            "0.071342, 0.191652, 0.277713, 0.428947, 0.692549, 1.13789, 1.88157", \
            "0.099562, 0.219556, 0.296567, 0.438768, 0.696659, 1.14001, 1.88314" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136392, 0.243587, 0.304387, 0.400598, 0.560204, 0.825687, 1.26781", \
            "0.176471, 0.283645, 0.344489, 0.440739, 0.600373, 0.865878, 1.30803", \
            "0.213446, 0.321539, 0.38241, 0.478699, 0.638373, 0.9039, 1.34606", \
            "0.276009, 0.387498, 0.448608, 0.545021, 0.704717, 0.970259, 1.41241", \
            "0.371291, 0.491942, 0.553779, 0.650418, 0.810213, 1.0758, 1.51791", \
            "0.504841, 0.644908, 0.708782, 0.805984, 0.96578, 1.23133, 1.67341", \
            "0.68326, 0.85803, 0.92722, 1.02648, 1.18625, 1.45145, 1.89339" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362432, 0.146093, 0.21955, 0.342847, 0.553954, 0.909661, 1.50337", \
            "0.036518, 0.146127, 0.219544, 0.342834, 0.553947, 0.909667, 1.50339", \
            "0.038275, 0.14659, 0.219708, 0.342864, 0.553969, 0.909681, 1.5034", \
            "0.043245, 0.148825, 0.221034, 0.343471, 0.554225, 0.909761, 1.50344", \
            "0.054451, 0.155436, 0.22525, 0.345734, 0.555366, 0.91036, 1.50371", \
            "0.074658, 0.17118, 0.235882, 0.35161, 0.55835, 0.9121, 1.50487", \
            "0.10591, 0.20385, 0.25999, 0.36564, 0.56527, 0.91573, 1.50749" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666595, 0.00701518, 0.00706278, 0.00709452, 0.00711535, 0.00712968, 0.0071408", \
            "0.00656143, 0.00688981, 0.00694379, 0.00698217, 0.00700897, 0.00702654, 0.00704279", \
            "0.00651437, 0.00682437, 0.00688167, 0.00692482, 0.00695524, 0.00697497, 0.00699311", \
            "0.00649339, 0.00677307, 0.00683315, 0.00688178, 0.00691852, 0.00694419, 0.00696854", \
            "0.00655487, 0.00678492, 0.00684549, 0.00689839, 0.00694147, 0.00697389, 0.00699689", \
            "0.00680673, 0.00695397, 0.00701056, 0.00706401, 0.00711076, 0.0071502, 0.00717914", \
            "0.00747252, 0.00747925, 0.00752656, 0.00757498, 0.00762322, 0.00766914, 0.00771428" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00615347, 0.00650247, 0.00655507, 0.00659712, 0.00663124, 0.0066588, 0.00668153", \
            "0.0060885, 0.00642199, 0.00648058, 0.00652649, 0.00656212, 0.00659076, 0.00661565", \
            "0.00606063, 0.00637679, 0.00644014, 0.00649026, 0.00652945, 0.00655971, 0.00658514", \
            "0.00605238, 0.00633564, 0.00640369, 0.00645994, 0.00650407, 0.00653757, 0.00656543", \
            "0.00611236, 0.00633793, 0.00640725, 0.00646957, 0.00652054, 0.00656133, 0.00659486", \
            "0.00635234, 0.00648217, 0.00654581, 0.00660865, 0.00666526, 0.0067128, 0.00675713", \
            "0.00699797, 0.00696952, 0.00701496, 0.00706962, 0.00712372, 0.00717261, 0.00720938" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00657745, 0.00691854, 0.00696283, 0.00699073, 0.00700708, 0.00701628, 0.00702254", \
            "0.00650351, 0.00683849, 0.00688879, 0.00692209, 0.00694336, 0.00695472, 0.00696503", \
            "0.00646613, 0.00678932, 0.00684316, 0.00688141, 0.00690583, 0.00691908, 0.00693236", \
            "0.00643209, 0.00673235, 0.00679124, 0.00683532, 0.00686587, 0.00688479, 0.00690401", \
            "0.00643486, 0.00669409, 0.00675498, 0.00680586, 0.006844, 0.00687102, 0.00688565", \
            "0.00656476, 0.00675236, 0.00681136, 0.00686537, 0.00690988, 0.006945, 0.006968", \
            "0.00704066, 0.00710654, 0.00715761, 0.00720775, 0.00725521, 0.00729735, 0.00733358" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00620759, 0.006567, 0.00662611, 0.00667008, 0.00670252, 0.00672765, 0.00674822", \
            "0.00614018, 0.00648141, 0.00654346, 0.00659032, 0.00662503, 0.00665178, 0.00667505", \
            "0.00611182, 0.00643395, 0.00649921, 0.00655006, 0.00658831, 0.00661695, 0.00664157", \
            "0.00610868, 0.00639585, 0.00646444, 0.00652093, 0.00656482, 0.00659724, 0.00662537", \
            "0.00618678, 0.0064147, 0.00648334, 0.00654515, 0.00659587, 0.00663639, 0.00666668", \
            "0.00645363, 0.00658477, 0.00664731, 0.00670944, 0.00676489, 0.00681081, 0.00685055", \
            "0.00711971, 0.00709412, 0.00713765, 0.00719147, 0.00724387, 0.00728979, 0.00732683" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00531819;
      rise_capacitance : 0.00529251;
      rise_capacitance_range (0.00510244, 0.00549273);
      fall_capacitance : 0.00534387;
      fall_capacitance_range (0.00512844, 0.00553891);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00620997;
      rise_capacitance : 0.00625107;
      rise_capacitance_range (0.00619481, 0.00629078);
      fall_capacitance : 0.00616888;
      fall_capacitance_range (0.00606731, 0.00621351);
    }
  }
}
