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
            "0.0847945, 0.154614, 0.198303, 0.270013, 0.389803, 0.589311, 0.921808", \
            "0.11548, 0.185836, 0.229612, 0.301387, 0.421213, 0.620725, 0.953125", \
            "0.137884, 0.209443, 0.253302, 0.325161, 0.445042, 0.64457, 0.977004", \
            "0.171914, 0.246232, 0.290224, 0.362173, 0.482149, 0.681741, 1.01418", \
            "0.218184, 0.298859, 0.343093, 0.415054, 0.535066, 0.734735, 1.06719", \
            "0.275607, 0.369754, 0.415019, 0.487143, 0.60705, 0.806632, 1.1391", \
            "0.34644, 0.463466, 0.512865, 0.586799, 0.707458, 0.907388, 1.23984" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221431, 0.107742, 0.169764, 0.273196, 0.446856, 0.736455, 1.21916", \
            "0.0232457, 0.108075, 0.169922, 0.273255, 0.446857, 0.736454, 1.21917", \
            "0.025058, 0.108778, 0.170356, 0.273505, 0.446994, 0.736505, 1.21917", \
            "0.0290943, 0.110401, 0.171323, 0.274082, 0.447405, 0.736731, 1.21924", \
            "0.0370789, 0.114332, 0.173554, 0.275234, 0.448106, 0.737303, 1.21965", \
            "0.050495, 0.124472, 0.179855, 0.278437, 0.449629, 0.738313, 1.22039", \
            "0.070312, 0.147521, 0.197245, 0.289382, 0.455798, 0.741854, 1.22246" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115258, 0.183033, 0.219744, 0.278105, 0.374369, 0.533976, 0.79943", \
            "0.145362, 0.213243, 0.25, 0.308404, 0.404698, 0.564326, 0.82981", \
            "0.172341, 0.241097, 0.278065, 0.336608, 0.432951, 0.592591, 0.85807", \
            "0.215011, 0.286108, 0.323429, 0.3823, 0.478936, 0.638748, 0.90426", \
            "0.275536, 0.351734, 0.389507, 0.44865, 0.545616, 0.70584, 0.97167", \
            "0.356585, 0.442787, 0.481581, 0.540985, 0.6378, 0.79805, 1.06431", \
            "0.46488, 0.5675, 0.60931, 0.67023, 0.76737, 0.92746, 1.19357" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270523, 0.090922, 0.135375, 0.210642, 0.338745, 0.553777, 0.91284", \
            "0.027594, 0.091126, 0.135493, 0.210694, 0.338768, 0.553797, 0.91287", \
            "0.029176, 0.092116, 0.136238, 0.211168, 0.338982, 0.55386, 0.91288", \
            "0.03343, 0.094449, 0.138089, 0.212625, 0.340037, 0.55449, 0.91315", \
            "0.041844, 0.099131, 0.141479, 0.2151, 0.342014, 0.55624, 0.91438", \
            "0.054922, 0.108897, 0.148255, 0.219164, 0.34444, 0.55823, 0.91664", \
            "0.07371, 0.12812, 0.16342, 0.2294, 0.35034, 0.56159, 0.91909" \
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
            "0.150165, 0.215018, 0.258275, 0.329828, 0.449634, 0.649255, 0.98192", \
            "0.186733, 0.251286, 0.294516, 0.366035, 0.485802, 0.685382, 1.01797", \
            "0.217152, 0.280834, 0.324018, 0.395513, 0.51526, 0.71481, 1.04734", \
            "0.265601, 0.327058, 0.370051, 0.441417, 0.561075, 0.760598, 1.09311", \
            "0.336504, 0.393845, 0.436451, 0.507536, 0.627013, 0.82643, 1.15889", \
            "0.434523, 0.485871, 0.527833, 0.598487, 0.71762, 0.91671, 1.24886", \
            "0.56703, 0.61076, 0.65175, 0.72177, 0.84045, 1.03927, 1.37136" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239187, 0.108636, 0.170402, 0.273689, 0.447283, 0.736852, 1.21955", \
            "0.023961, 0.108643, 0.170405, 0.27369, 0.44728, 0.736846, 1.21957", \
            "0.024083, 0.108661, 0.17042, 0.273723, 0.447306, 0.736871, 1.21957", \
            "0.024557, 0.108733, 0.170437, 0.273703, 0.44731, 0.736891, 1.21961", \
            "0.026071, 0.109054, 0.170548, 0.273659, 0.4472, 0.73687, 1.21963", \
            "0.029637, 0.109926, 0.171108, 0.273928, 0.44721, 0.73668, 1.21946", \
            "0.03643, 0.11174, 0.17224, 0.27475, 0.44764, 0.73683, 1.21924" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145759, 0.199428, 0.234007, 0.291, 0.386415, 0.545462, 0.810592", \
            "0.180987, 0.234143, 0.268693, 0.325663, 0.421054, 0.580057, 0.845064", \
            "0.208598, 0.260774, 0.295229, 0.352125, 0.44748, 0.606481, 0.871532", \
            "0.251601, 0.301596, 0.335851, 0.392591, 0.487815, 0.646692, 0.911647", \
            "0.313591, 0.359734, 0.393628, 0.450105, 0.54512, 0.703827, 0.968627", \
            "0.396666, 0.437298, 0.47058, 0.526645, 0.621387, 0.779912, 1.04458", \
            "0.501558, 0.534665, 0.567172, 0.622774, 0.717306, 0.875798, 1.1405" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020745, 0.0835161, 0.129014, 0.205575, 0.33467, 0.550182, 0.909459", \
            "0.0208935, 0.083538, 0.129027, 0.205583, 0.334665, 0.550168, 0.909458", \
            "0.0211405, 0.0835437, 0.12897, 0.205507, 0.334617, 0.550172, 0.909458", \
            "0.0218076, 0.0836564, 0.128961, 0.205398, 0.33446, 0.550042, 0.909377", \
            "0.0233302, 0.0841752, 0.12919, 0.205427, 0.334338, 0.549807, 0.909137", \
            "0.026625, 0.085561, 0.130029, 0.205842, 0.334527, 0.549757, 0.908889", \
            "0.032392, 0.088758, 0.132403, 0.207646, 0.335812, 0.550665, 0.909448" \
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
            "0.0921762, 0.162728, 0.206583, 0.27846, 0.3984, 0.598032, 0.93059", \
            "0.12424, 0.195256, 0.239183, 0.311111, 0.431081, 0.63073, 0.963249", \
            "0.14833, 0.220382, 0.264386, 0.336387, 0.456415, 0.656086, 0.988662", \
            "0.185647, 0.260106, 0.30423, 0.376308, 0.496417, 0.696145, 1.02872", \
            "0.237907, 0.317929, 0.362263, 0.434368, 0.554507, 0.754315, 1.08694", \
            "0.305329, 0.397071, 0.442195, 0.514391, 0.634468, 0.834217, 1.16686", \
            "0.392965, 0.50472, 0.552959, 0.626283, 0.746669, 0.946597, 1.27929" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230374, 0.108333, 0.170247, 0.273602, 0.44721, 0.736766, 1.21941", \
            "0.0239438, 0.108629, 0.170408, 0.273674, 0.447234, 0.736784, 1.21947", \
            "0.0255568, 0.109246, 0.170798, 0.273912, 0.447377, 0.73685, 1.2195", \
            "0.0291561, 0.110701, 0.171667, 0.274443, 0.447743, 0.737111, 1.21962", \
            "0.0363712, 0.114179, 0.173663, 0.275495, 0.44842, 0.737632, 1.22004", \
            "0.048657, 0.122802, 0.178971, 0.278189, 0.449809, 0.738564, 1.2208", \
            "0.06649, 0.141999, 0.192886, 0.286552, 0.454257, 0.741239, 1.2226" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120243, 0.188215, 0.224997, 0.28344, 0.379794, 0.539493, 0.80505", \
            "0.147373, 0.215487, 0.252325, 0.310822, 0.40722, 0.566969, 0.83257", \
            "0.170097, 0.239046, 0.276039, 0.334642, 0.431089, 0.590855, 0.85647", \
            "0.20686, 0.278226, 0.315594, 0.374456, 0.47108, 0.630948, 0.8966", \
            "0.260893, 0.337347, 0.37544, 0.434696, 0.531533, 0.69157, 0.95732", \
            "0.335688, 0.421711, 0.461308, 0.521359, 0.61839, 0.77843, 1.04427", \
            "0.43635, 0.5382, 0.58121, 0.64362, 0.74183, 0.90234, 1.16835" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270527, 0.090926, 0.135382, 0.210644, 0.338743, 0.553775, 0.91287", \
            "0.027401, 0.091065, 0.135463, 0.210687, 0.33876, 0.553794, 0.91287", \
            "0.028543, 0.091818, 0.135999, 0.21102, 0.338932, 0.553863, 0.91288", \
            "0.031621, 0.09396, 0.137628, 0.212136, 0.339642, 0.554269, 0.9131", \
            "0.03794, 0.098587, 0.141122, 0.21453, 0.341187, 0.55535, 0.91385", \
            "0.048885, 0.107908, 0.148213, 0.219284, 0.34401, 0.55715, 0.9153", \
            "0.06534, 0.12542, 0.16324, 0.23029, 0.35119, 0.56152, 0.91816" \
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
            "0.152507, 0.216595, 0.259795, 0.331244, 0.450908, 0.650374, 0.98286", \
            "0.189444, 0.253337, 0.296525, 0.367974, 0.487638, 0.687113, 1.01961", \
            "0.221125, 0.284351, 0.327491, 0.398915, 0.51857, 0.718018, 1.05044", \
            "0.272498, 0.333937, 0.376931, 0.44826, 0.567846, 0.767238, 1.09959", \
            "0.348544, 0.406523, 0.449196, 0.520299, 0.639733, 0.83901, 1.17125", \
            "0.453922, 0.506689, 0.548823, 0.619567, 0.73876, 0.93791, 1.27016", \
            "0.59609, 0.64217, 0.68348, 0.75365, 0.87243, 1.0713, 1.40335" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232995, 0.108049, 0.169916, 0.273282, 0.446929, 0.736531, 1.21925", \
            "0.023384, 0.108065, 0.169925, 0.273287, 0.446927, 0.736532, 1.21928", \
            "0.023629, 0.108099, 0.169939, 0.273295, 0.44693, 0.736533, 1.21927", \
            "0.024378, 0.108222, 0.169984, 0.273285, 0.446915, 0.736525, 1.21927", \
            "0.026166, 0.108639, 0.170181, 0.273316, 0.44686, 0.73647, 1.21924", \
            "0.030015, 0.109559, 0.17073, 0.273609, 0.44693, 0.7364, 1.2191", \
            "0.03687, 0.11125, 0.17181, 0.27432, 0.44736, 0.73656, 1.21906" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150242, 0.203897, 0.238468, 0.295446, 0.390836, 0.549847, 0.814933", \
            "0.183014, 0.236434, 0.270986, 0.327966, 0.42336, 0.582368, 0.847365", \
            "0.208893, 0.261809, 0.296326, 0.353286, 0.448675, 0.607686, 0.872729", \
            "0.249983, 0.301686, 0.336113, 0.393005, 0.488353, 0.647322, 0.912326", \
            "0.310186, 0.3593, 0.393505, 0.450244, 0.545492, 0.704418, 0.969378", \
            "0.392228, 0.436794, 0.470529, 0.526929, 0.621946, 0.780736, 1.04568", \
            "0.498076, 0.536086, 0.569077, 0.624872, 0.719445, 0.87793, 1.14273" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207292, 0.0834839, 0.128974, 0.205515, 0.334595, 0.550083, 0.909321", \
            "0.0208448, 0.0835425, 0.12902, 0.205568, 0.33466, 0.550163, 0.909415", \
            "0.0210703, 0.0836165, 0.129047, 0.205596, 0.334672, 0.55017, 0.909444", \
            "0.0216131, 0.0837806, 0.129153, 0.20563, 0.334678, 0.550194, 0.90945", \
            "0.022795, 0.0842043, 0.12937, 0.205732, 0.334731, 0.550214, 0.90947", \
            "0.02554, 0.085268, 0.129986, 0.205985, 0.334832, 0.550228, 0.909446", \
            "0.030775, 0.087795, 0.131635, 0.206882, 0.3352, 0.550319, 0.909568" \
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
            "0.00860952, 0.00910764, 0.00917766, 0.00922152, 0.0092496, 0.00927625, 0.00931621", \
            "0.00833787, 0.00877524, 0.00886134, 0.00892464, 0.00896586, 0.00899227, 0.00901039", \
            "0.00825173, 0.00863922, 0.00873126, 0.00880542, 0.00885882, 0.00890101, 0.00891775", \
            "0.00825377, 0.00855654, 0.008652, 0.00873666, 0.00880392, 0.00885445, 0.00888685", \
            "0.00854148, 0.00870438, 0.0087924, 0.0088815, 0.00896226, 0.00902575, 0.00907255", \
            "0.00964115, 0.00958164, 0.00963966, 0.00971556, 0.00979692, 0.00987115, 0.00993337", \
            "0.0126625, 0.0122488, 0.0122509, 0.0122825, 0.012336, 0.0124039, 0.0124725" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00796954, 0.00843336, 0.00852792, 0.00860082, 0.00865524, 0.00869791, 0.00873427", \
            "0.00779137, 0.00818616, 0.00828906, 0.00837462, 0.00844158, 0.00849241, 0.00853513", \
            "0.0078351, 0.00816246, 0.00826752, 0.0083607, 0.00843678, 0.00849373, 0.00853525", \
            "0.00807604, 0.00829056, 0.0083916, 0.00848952, 0.00857544, 0.00864439, 0.00869581", \
            "0.00875226, 0.0087936, 0.00887766, 0.00897138, 0.0090618, 0.00913903, 0.00920317", \
            "0.0103391, 0.0101214, 0.0101699, 0.0102431, 0.0103252, 0.0104047, 0.0104705", \
            "0.0137984, 0.0131789, 0.0131742, 0.0132002, 0.0132567, 0.0133252, 0.0133913" \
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
            "0.00773967, 0.00817674, 0.00824613, 0.00830034, 0.008343, 0.00837661, 0.00841471", \
            "0.00763044, 0.0080325, 0.00811434, 0.00817827, 0.0082272, 0.00826531, 0.00829351", \
            "0.00762072, 0.0079857, 0.00807351, 0.00814404, 0.0081993, 0.00823681, 0.00826201", \
            "0.00769446, 0.00799059, 0.00808155, 0.00815952, 0.00822, 0.00826471, 0.00829921", \
            "0.00798585, 0.00816252, 0.0082485, 0.00833043, 0.0083985, 0.00844591, 0.00849151", \
            "0.00877047, 0.00874695, 0.00881205, 0.00888591, 0.0089538, 0.00900691, 0.00905071", \
            "0.0105725, 0.0102068, 0.0102355, 0.0102776, 0.0103347, 0.0103851, 0.0104445" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838212, 0.0088278, 0.00889278, 0.00893658, 0.0089655, 0.00898831, 0.00900571", \
            "0.00823221, 0.00863019, 0.00870531, 0.00876165, 0.0087999, 0.00882301, 0.00883651", \
            "0.00820932, 0.00856887, 0.00864663, 0.00870921, 0.0087543, 0.00879091, 0.00879991", \
            "0.00827823, 0.00857406, 0.00865191, 0.00871851, 0.0087705, 0.00880681, 0.00884161", \
            "0.00856635, 0.00875835, 0.00883086, 0.00889863, 0.0089574, 0.00900661, 0.00903151", \
            "0.0093375, 0.00935232, 0.00940932, 0.00947055, 0.009528, 0.00957511, 0.00961651", \
            "0.0111579, 0.0108635, 0.0108873, 0.0109328, 0.0109788, 0.0110301, 0.0110976" \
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
            "0.00998596, 0.0104366, 0.0105157, 0.0105729, 0.0106137, 0.0106445, 0.0106718", \
            "0.00983551, 0.0102376, 0.0103268, 0.0103969, 0.0104464, 0.0104817, 0.0105068", \
            "0.00978966, 0.0101453, 0.0102391, 0.0103176, 0.0103771, 0.0104255, 0.0104488", \
            "0.00980902, 0.010082, 0.010177, 0.0102643, 0.0103351, 0.01039, 0.0104287", \
            "0.0100798, 0.0102169, 0.0103015, 0.0103907, 0.0104736, 0.0105416, 0.0105944", \
            "0.0111165, 0.0110401, 0.011093, 0.0111647, 0.0112457, 0.0113238, 0.011392", \
            "0.0139886, 0.0135826, 0.0135787, 0.0136077, 0.0136586, 0.0137257, 0.0137993" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00799663, 0.00848304, 0.00858678, 0.00867066, 0.0087381, 0.00879469, 0.00884767", \
            "0.00782865, 0.00825996, 0.00836544, 0.00845346, 0.00852522, 0.00858385, 0.00863803", \
            "0.00780667, 0.00818664, 0.00829458, 0.00838704, 0.00846312, 0.00852331, 0.00857107", \
            "0.00787904, 0.00816456, 0.00827166, 0.00836982, 0.0084525, 0.00852193, 0.00857365", \
            "0.00827744, 0.00840912, 0.00850278, 0.00859998, 0.00868842, 0.00876121, 0.00882625", \
            "0.00954239, 0.00944868, 0.00950946, 0.00959082, 0.00967494, 0.00975235, 0.00981763", \
            "0.0126025, 0.0121669, 0.012184, 0.0122287, 0.0122931, 0.0123652, 0.0124356" \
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
            "0.00779163, 0.00824073, 0.00831831, 0.00837507, 0.0084156, 0.00844411, 0.00847111", \
            "0.00769563, 0.0081054, 0.0081903, 0.00825564, 0.0083031, 0.00833941, 0.00836611", \
            "0.00769578, 0.00806508, 0.00815388, 0.00822498, 0.0082794, 0.00831481, 0.00833851", \
            "0.00779321, 0.0080898, 0.00817974, 0.00825711, 0.0083181, 0.00835861, 0.00839521", \
            "0.00812298, 0.00829743, 0.0083808, 0.00846084, 0.0085275, 0.00857911, 0.00861001", \
            "0.00894471, 0.00892053, 0.00898581, 0.00905778, 0.0091302, 0.00918961, 0.00924061", \
            "0.010764, 0.0104108, 0.0104368, 0.010474, 0.0105315, 0.0105867, 0.0106011" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00827979, 0.00871911, 0.00878004, 0.00881916, 0.0088431, 0.00886021, 0.00887221", \
            "0.0081693, 0.00858618, 0.00865692, 0.0087069, 0.0087384, 0.00875461, 0.00876211", \
            "0.00813156, 0.00852093, 0.00859629, 0.00865341, 0.008691, 0.00872161, 0.00872341", \
            "0.0081348, 0.00847254, 0.00855156, 0.00861525, 0.008661, 0.00869071, 0.00871981", \
            "0.00828675, 0.00853413, 0.00861108, 0.00867999, 0.0087366, 0.00878161, 0.00880171", \
            "0.00885231, 0.00894462, 0.00900816, 0.00907314, 0.009132, 0.00917671, 0.00921631", \
            "0.0103671, 0.0101939, 0.0102272, 0.0102766, 0.010323, 0.0103719, 0.0104373" \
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
            "0.08426, 0.159073, 0.203506, 0.27539, 0.39522, 0.594725, 0.927143", \
            "0.118673, 0.194358, 0.238894, 0.310832, 0.430702, 0.630214, 0.962559", \
            "0.14392, 0.2214, 0.26606, 0.338111, 0.458051, 0.657576, 0.989971", \
            "0.181181, 0.262847, 0.307711, 0.379855, 0.499907, 0.69954, 1.03189", \
            "0.231538, 0.322483, 0.367726, 0.439801, 0.559832, 0.759555, 1.09205", \
            "0.295372, 0.404032, 0.450835, 0.522911, 0.642572, 0.842084, 1.17459", \
            "0.371969, 0.509556, 0.562275, 0.636113, 0.755768, 0.95502, 1.28723" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243045, 0.111203, 0.171993, 0.273945, 0.44682, 0.736239, 1.21878", \
            "0.0262975, 0.111785, 0.172267, 0.274033, 0.446831, 0.736225, 1.21878", \
            "0.0293197, 0.112926, 0.172996, 0.274439, 0.447041, 0.736289, 1.21878", \
            "0.035309, 0.115497, 0.174568, 0.275372, 0.447651, 0.736673, 1.21895", \
            "0.0453702, 0.121525, 0.177959, 0.277007, 0.448577, 0.737467, 1.21957", \
            "0.060516, 0.13593, 0.186811, 0.280961, 0.45009, 0.738454, 1.22052", \
            "0.083139, 0.166576, 0.209741, 0.29383, 0.45555, 0.740881, 1.22211" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0840766, 0.14909, 0.186138, 0.244069, 0.339703, 0.498754, 0.76371", \
            "0.119583, 0.185253, 0.222389, 0.280374, 0.376044, 0.535132, 0.80011", \
            "0.148318, 0.215964, 0.253281, 0.311346, 0.407019, 0.566095, 0.83105", \
            "0.192265, 0.264963, 0.302766, 0.361016, 0.456778, 0.615878, 0.88083", \
            "0.254031, 0.337033, 0.37603, 0.434694, 0.530566, 0.68972, 0.95464", \
            "0.33731, 0.438327, 0.480182, 0.539984, 0.63586, 0.79488, 1.05984", \
            "0.4497, 0.57879, 0.62711, 0.69066, 0.78761, 0.94643, 1.21105" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021889, 0.089025, 0.133702, 0.208136, 0.335182, 0.550034, 0.90909", \
            "0.023196, 0.08944, 0.133877, 0.208183, 0.335182, 0.550038, 0.9091", \
            "0.025898, 0.090787, 0.134695, 0.208529, 0.335294, 0.550048, 0.9091", \
            "0.031806, 0.094548, 0.137178, 0.209865, 0.335923, 0.550338, 0.9092", \
            "0.042127, 0.103052, 0.143072, 0.213195, 0.337693, 0.55136, 0.90976", \
            "0.057826, 0.12023, 0.155744, 0.220637, 0.34128, 0.55323, 0.91118", \
            "0.08151, 0.15178, 0.18186, 0.23779, 0.35062, 0.55748, 0.91353" \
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
            "0.0886812, 0.163486, 0.207903, 0.279769, 0.399587, 0.599072, 0.93147", \
            "0.12052, 0.196044, 0.240545, 0.312457, 0.432299, 0.63179, 0.964115", \
            "0.144624, 0.221692, 0.266319, 0.33831, 0.458194, 0.657693, 0.990058", \
            "0.181623, 0.26222, 0.307116, 0.379213, 0.499172, 0.698717, 1.03106", \
            "0.232967, 0.321331, 0.366786, 0.438981, 0.558965, 0.758561, 1.09094", \
            "0.298348, 0.402385, 0.449476, 0.521993, 0.641855, 0.841356, 1.1737", \
            "0.378438, 0.509091, 0.561377, 0.635944, 0.756193, 0.955699, 1.28793" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02431, 0.111212, 0.172, 0.273943, 0.446824, 0.736223, 1.21876", \
            "0.0255727, 0.111619, 0.172187, 0.274005, 0.446828, 0.736234, 1.21878", \
            "0.0275963, 0.112539, 0.172736, 0.274271, 0.446945, 0.736258, 1.21878", \
            "0.0319165, 0.114764, 0.174094, 0.274988, 0.447325, 0.736474, 1.21886", \
            "0.0402072, 0.119932, 0.177222, 0.276539, 0.448072, 0.736981, 1.21922", \
            "0.054016, 0.132148, 0.185073, 0.280409, 0.449681, 0.737862, 1.21987", \
            "0.074461, 0.158718, 0.20512, 0.292203, 0.455203, 0.740424, 1.22144" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904659, 0.15701, 0.194003, 0.251956, 0.347703, 0.506862, 0.77189", \
            "0.127326, 0.194293, 0.23133, 0.289323, 0.385106, 0.544298, 0.80936", \
            "0.157837, 0.226405, 0.263583, 0.321645, 0.417451, 0.57664, 0.8417", \
            "0.205467, 0.278431, 0.31601, 0.374246, 0.470131, 0.629358, 0.89443", \
            "0.273417, 0.355788, 0.394419, 0.453023, 0.548999, 0.70828, 0.97335", \
            "0.365544, 0.464678, 0.505833, 0.565437, 0.66144, 0.82059, 1.08567", \
            "0.49008, 0.61482, 0.66157, 0.72431, 0.82108, 0.98009, 1.24489" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229497, 0.089847, 0.134061, 0.208208, 0.335394, 0.550305, 0.90931", \
            "0.023944, 0.090101, 0.134142, 0.208213, 0.335408, 0.550319, 0.90935", \
            "0.026242, 0.091196, 0.134798, 0.208516, 0.335527, 0.550356, 0.90938", \
            "0.03164, 0.094411, 0.136898, 0.209672, 0.336107, 0.550646, 0.90947", \
            "0.041485, 0.102022, 0.14214, 0.212664, 0.337681, 0.55158, 0.91004", \
            "0.056754, 0.117622, 0.15356, 0.21936, 0.34099, 0.55332, 0.91141", \
            "0.07899, 0.14586, 0.17666, 0.23443, 0.34911, 0.55726, 0.91368" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838212, 0.0088278, 0.00889278, 0.00893658, 0.0089655, 0.00898831, 0.00900571", \
            "0.00823221, 0.00863019, 0.00870531, 0.00876165, 0.0087999, 0.00882301, 0.00883651", \
            "0.00820932, 0.00856887, 0.00864663, 0.00870921, 0.0087543, 0.00879091, 0.00879991", \
            "0.00827823, 0.00857406, 0.00865191, 0.00871851, 0.0087705, 0.00880681, 0.00884161", \
            "0.00856635, 0.00875835, 0.00883086, 0.00889863, 0.0089574, 0.00900661, 0.00903151", \
            "0.0093375, 0.00935232, 0.00940932, 0.00947055, 0.009528, 0.00957511, 0.00961651", \
            "0.0111579, 0.0108635, 0.0108873, 0.0109328, 0.0109788, 0.0110301, 0.0110976" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773967, 0.00817674, 0.00824613, 0.00830034, 0.008343, 0.00837661, 0.00841471", \
            "0.00763044, 0.0080325, 0.00811434, 0.00817827, 0.0082272, 0.00826531, 0.00829351", \
            "0.00762072, 0.0079857, 0.00807351, 0.00814404, 0.0081993, 0.00823681, 0.00826201", \
            "0.00769446, 0.00799059, 0.00808155, 0.00815952, 0.00822, 0.00826471, 0.00829921", \
            "0.00798585, 0.00816252, 0.0082485, 0.00833043, 0.0083985, 0.00844591, 0.00849151", \
            "0.00877047, 0.00874695, 0.00881205, 0.00888591, 0.0089538, 0.00900691, 0.00905071", \
            "0.0105725, 0.0102068, 0.0102355, 0.0102776, 0.0103347, 0.0103851, 0.0104445" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00827979, 0.00871911, 0.00878004, 0.00881916, 0.0088431, 0.00886021, 0.00887221", \
            "0.0081693, 0.00858618, 0.00865692, 0.0087069, 0.0087384, 0.00875461, 0.00876211", \
            "0.00813156, 0.00852093, 0.00859629, 0.00865341, 0.008691, 0.00872161, 0.00872341", \
            "0.0081348, 0.00847254, 0.00855156, 0.00861525, 0.008661, 0.00869071, 0.00871981", \
            "0.00828675, 0.00853413, 0.00861108, 0.00867999, 0.0087366, 0.00878161, 0.00880171", \
            "0.00885231, 0.00894462, 0.00900816, 0.00907314, 0.009132, 0.00917671, 0.00921631", \
            "0.0103671, 0.0101939, 0.0102272, 0.0102766, 0.010323, 0.0103719, 0.0104373" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00779163, 0.00824073, 0.00831831, 0.00837507, 0.0084156, 0.00844411, 0.00847111", \
            "0.00769563, 0.0081054, 0.0081903, 0.00825564, 0.0083031, 0.00833941, 0.00836611", \
            "0.00769578, 0.00806508, 0.00815388, 0.00822498, 0.0082794, 0.00831481, 0.00833851", \
            "0.00779321, 0.0080898, 0.00817974, 0.00825711, 0.0083181, 0.00835861, 0.00839521", \
            "0.00812298, 0.00829743, 0.0083808, 0.00846084, 0.0085275, 0.00857911, 0.00861001", \
            "0.00894471, 0.00892053, 0.00898581, 0.00905778, 0.0091302, 0.00918961, 0.00924061", \
            "0.010764, 0.0104108, 0.0104368, 0.010474, 0.0105315, 0.0105867, 0.0106011" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00553162;
      rise_capacitance : 0.00550339;
      rise_capacitance_range (0.00526367, 0.00570967);
      fall_capacitance : 0.00555985;
      fall_capacitance_range (0.00530518, 0.00575503);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00648359;
      rise_capacitance : 0.00652759;
      rise_capacitance_range (0.00647082, 0.00656933);
      fall_capacitance : 0.00643958;
      fall_capacitance_range (0.00635923, 0.00647673);
    }
  }
}
