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
   odax_ha_1: worst-case (greatest) delay 0.2534 ns: inputs AB 11 -> 10, S rise (of 12 output edges: every single-input change from every input pattern, both directions)
   odax_ha_1: least delay 0.1852 ns: inputs AB 11 -> 01, CO fall (of 12 output edges: every single-input change from every input pattern, both directions)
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
            "0.0847989, 0.154649, 0.198431, 0.270253, 0.390088, 0.589906, 0.922838", \
            "0.115456, 0.18587, 0.22969, 0.30146, 0.421412, 0.621444, 0.954165", \
            "0.137844, 0.209431, 0.253316, 0.325224, 0.44515, 0.644872, 0.978147", \
            "0.171828, 0.246173, 0.29015, 0.362284, 0.482466, 0.681931, 1.01493", \
            "0.218054, 0.298722, 0.342961, 0.41512, 0.535205, 0.734845, 1.06792", \
            "0.275447, 0.369672, 0.414917, 0.487047, 0.60705, 0.807018, 1.1391", \
            "0.346228, 0.46328, 0.512675, 0.586651, 0.707456, 0.907595, 1.24065" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221836, 0.10807, 0.170173, 0.273509, 0.447687, 0.73878, 1.22112", \
            "0.023265, 0.108149, 0.170072, 0.274143, 0.448093, 0.738214, 1.21986", \
            "0.0250796, 0.108945, 0.170902, 0.273674, 0.448365, 0.738345, 1.22227", \
            "0.0291091, 0.110714, 0.171632, 0.274813, 0.447836, 0.739036, 1.2203", \
            "0.0371317, 0.11452, 0.173949, 0.275452, 0.449377, 0.739669, 1.22291", \
            "0.05059, 0.124702, 0.18034, 0.279278, 0.450972, 0.738915, 1.22275", \
            "0.070431, 0.14784, 0.197259, 0.289439, 0.456886, 0.74385, 1.22626" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115254, 0.183071, 0.219818, 0.278198, 0.374503, 0.534135, 0.799999", \
            "0.145326, 0.213257, 0.250042, 0.308429, 0.404921, 0.564687, 0.830318", \
            "0.172292, 0.24113, 0.278093, 0.33671, 0.433147, 0.592903, 0.85875", \
            "0.214951, 0.286087, 0.323451, 0.38231, 0.478991, 0.638896, 0.90478", \
            "0.275449, 0.351693, 0.389508, 0.448684, 0.545731, 0.706069, 0.97187", \
            "0.356482, 0.44274, 0.481579, 0.541082, 0.63787, 0.79846, 1.06443", \
            "0.46467, 0.56737, 0.60923, 0.6702, 0.76749, 0.92781, 1.194" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270758, 0.091047, 0.135463, 0.21086, 0.338988, 0.554358, 0.913914", \
            "0.027634, 0.091227, 0.135566, 0.210885, 0.339084, 0.554334, 0.913703", \
            "0.029224, 0.092224, 0.136348, 0.211279, 0.339149, 0.554416, 0.913466", \
            "0.033501, 0.094582, 0.138261, 0.212807, 0.34016, 0.554979, 0.91357", \
            "0.042013, 0.099262, 0.141594, 0.215291, 0.342249, 0.556733, 0.91521", \
            "0.054952, 0.109246, 0.148469, 0.219333, 0.344782, 0.55877, 0.91747", \
            "0.07402, 0.1285, 0.16392, 0.22946, 0.35069, 0.56185, 0.92" \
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
            "0.150165, 0.21506, 0.258351, 0.329897, 0.449707, 0.649427, 0.982131", \
            "0.186698, 0.251301, 0.294567, 0.366103, 0.485895, 0.685569, 1.01827", \
            "0.217112, 0.280822, 0.324038, 0.395539, 0.515323, 0.714859, 1.04758", \
            "0.265552, 0.327042, 0.370051, 0.441413, 0.561159, 0.760712, 1.09317", \
            "0.336387, 0.393743, 0.43637, 0.507437, 0.626982, 0.826399, 1.15903", \
            "0.434472, 0.485752, 0.527743, 0.598425, 0.71761, 0.91687, 1.2492", \
            "0.56695, 0.61064, 0.65156, 0.72161, 0.84038, 1.03921, 1.37142" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239492, 0.108679, 0.17045, 0.273762, 0.447356, 0.737034, 1.21963", \
            "0.023998, 0.108652, 0.170442, 0.273757, 0.44736, 0.73695, 1.21959", \
            "0.024111, 0.108676, 0.170472, 0.273796, 0.447399, 0.736881, 1.21991", \
            "0.024579, 0.108731, 0.170478, 0.27378, 0.447421, 0.737026, 1.21987", \
            "0.026041, 0.109058, 0.170589, 0.273744, 0.447331, 0.73707, 1.21969", \
            "0.029689, 0.109909, 0.17108, 0.274003, 0.447299, 0.73687, 1.21974", \
            "0.03643, 0.11173, 0.17223, 0.27469, 0.44768, 0.73695, 1.21972" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145769, 0.199493, 0.234084, 0.291196, 0.38668, 0.545877, 0.810694", \
            "0.180977, 0.234172, 0.268747, 0.325745, 0.42134, 0.580212, 0.845268", \
            "0.208557, 0.260802, 0.29528, 0.352163, 0.447735, 0.606753, 0.871809", \
            "0.251516, 0.30154, 0.33581, 0.392599, 0.487831, 0.646865, 0.911982", \
            "0.313469, 0.35961, 0.393594, 0.450084, 0.54514, 0.703935, 0.968887", \
            "0.396478, 0.437156, 0.470425, 0.526549, 0.621389, 0.779883, 1.04451", \
            "0.50129, 0.534422, 0.566901, 0.622454, 0.716974, 0.875614, 1.14039" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207716, 0.0835702, 0.129131, 0.205761, 0.334828, 0.550484, 0.910436", \
            "0.0209215, 0.0836064, 0.129088, 0.205785, 0.335036, 0.550739, 0.910475", \
            "0.0211599, 0.0836285, 0.12905, 0.205694, 0.334945, 0.550585, 0.91041", \
            "0.0217894, 0.0837385, 0.129073, 0.20554, 0.334757, 0.550569, 0.909832", \
            "0.0233282, 0.0841961, 0.129303, 0.205484, 0.334455, 0.549968, 0.910002", \
            "0.026667, 0.085532, 0.130021, 0.205926, 0.334745, 0.550178, 0.909766", \
            "0.032614, 0.088668, 0.132301, 0.207547, 0.336082, 0.550979, 0.910359" \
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
            "0.0921759, 0.162794, 0.206694, 0.278637, 0.398566, 0.598705, 0.931025", \
            "0.124213, 0.195318, 0.239241, 0.311308, 0.431493, 0.631259, 0.964048", \
            "0.148291, 0.220384, 0.264443, 0.336545, 0.456445, 0.656232, 0.989299", \
            "0.185555, 0.260026, 0.304157, 0.376397, 0.496468, 0.696151, 1.02929", \
            "0.237782, 0.317827, 0.362143, 0.434316, 0.554392, 0.754435, 1.08721", \
            "0.30515, 0.396925, 0.442052, 0.514314, 0.634518, 0.834212, 1.1669", \
            "0.392652, 0.504491, 0.552699, 0.626049, 0.74663, 0.94688, 1.2798" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230747, 0.108626, 0.170673, 0.274472, 0.448478, 0.737942, 1.22294", \
            "0.023971, 0.108865, 0.170906, 0.273961, 0.447848, 0.739273, 1.22144", \
            "0.0256017, 0.10958, 0.171073, 0.274711, 0.448808, 0.739165, 1.22233", \
            "0.0291839, 0.110978, 0.172045, 0.275171, 0.448313, 0.738718, 1.22167", \
            "0.036447, 0.114432, 0.174182, 0.275907, 0.449743, 0.738075, 1.2235", \
            "0.048754, 0.12307, 0.179429, 0.278288, 0.450936, 0.740987, 1.22474", \
            "0.06659, 0.142268, 0.193179, 0.287218, 0.455237, 0.741628, 1.22486" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120179, 0.18818, 0.224969, 0.28347, 0.379911, 0.539653, 0.805541", \
            "0.147293, 0.215426, 0.252258, 0.310769, 0.407336, 0.567244, 0.832657", \
            "0.170046, 0.23902, 0.276006, 0.334681, 0.431249, 0.590983, 0.856861", \
            "0.206753, 0.278154, 0.315563, 0.374426, 0.471133, 0.630996, 0.89706", \
            "0.260716, 0.337217, 0.375344, 0.434619, 0.531524, 0.691547, 0.95729", \
            "0.335522, 0.421622, 0.461236, 0.52135, 0.61837, 0.77855, 1.04432", \
            "0.43606, 0.538, 0.581, 0.64351, 0.74179, 0.90235, 1.16835" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270907, 0.091024, 0.135466, 0.210856, 0.338869, 0.554383, 0.913649", \
            "0.027437, 0.091183, 0.135578, 0.210875, 0.338897, 0.554052, 0.913852", \
            "0.028594, 0.091926, 0.13608, 0.211223, 0.339236, 0.554401, 0.913765", \
            "0.03162, 0.094005, 0.137752, 0.212351, 0.339953, 0.554785, 0.91376", \
            "0.038136, 0.098693, 0.141288, 0.214734, 0.341466, 0.555869, 0.91469", \
            "0.048986, 0.108212, 0.148361, 0.219342, 0.344159, 0.55742, 0.91615", \
            "0.06548, 0.12613, 0.16338, 0.23042, 0.35148, 0.562, 0.91899" \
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
            "0.152509, 0.216628, 0.259851, 0.331327, 0.451039, 0.650539, 0.983082", \
            "0.189415, 0.253365, 0.29658, 0.368031, 0.487703, 0.687246, 1.01984", \
            "0.221073, 0.284354, 0.32753, 0.398956, 0.518674, 0.718151, 1.05074", \
            "0.272394, 0.333874, 0.376873, 0.448265, 0.567899, 0.767323, 1.09978", \
            "0.348423, 0.40639, 0.449033, 0.520235, 0.639688, 0.839117, 1.17154", \
            "0.453717, 0.506486, 0.548626, 0.619394, 0.73862, 0.93776, 1.27019", \
            "0.59593, 0.642, 0.6832, 0.75341, 0.87228, 1.07117, 1.40331" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233387, 0.108078, 0.169956, 0.273343, 0.447042, 0.73676, 1.21945", \
            "0.023424, 0.108075, 0.169967, 0.273365, 0.447062, 0.736748, 1.2193", \
            "0.023662, 0.108138, 0.169983, 0.273362, 0.447039, 0.736679, 1.21916", \
            "0.024365, 0.108257, 0.17003, 0.27336, 0.447001, 0.736712, 1.21962", \
            "0.026194, 0.108641, 0.170206, 0.273379, 0.447006, 0.73658, 1.21954", \
            "0.030039, 0.109533, 0.170728, 0.273655, 0.44701, 0.73658, 1.21944", \
            "0.03689, 0.11123, 0.17181, 0.27433, 0.44741, 0.73664, 1.2194" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150246, 0.203963, 0.238542, 0.295547, 0.391072, 0.550196, 0.815107", \
            "0.182999, 0.236491, 0.271072, 0.32813, 0.423668, 0.582562, 0.847929", \
            "0.208869, 0.261845, 0.296433, 0.353464, 0.448842, 0.608064, 0.872844", \
            "0.24993, 0.30167, 0.336143, 0.393065, 0.488469, 0.647586, 0.91246", \
            "0.31011, 0.359247, 0.39353, 0.450312, 0.545523, 0.704564, 0.969617", \
            "0.39209, 0.436659, 0.470434, 0.52681, 0.621852, 0.780694, 1.04586", \
            "0.49778, 0.535812, 0.56874, 0.624524, 0.719077, 0.87767, 1.14234" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207664, 0.0835181, 0.129089, 0.205698, 0.334921, 0.5505, 0.910237", \
            "0.0208701, 0.0836213, 0.129149, 0.205667, 0.3348, 0.550743, 0.9103", \
            "0.0210822, 0.0836926, 0.1291, 0.205771, 0.334896, 0.550385, 0.910386", \
            "0.0216007, 0.0838487, 0.12926, 0.205753, 0.334931, 0.550692, 0.910351", \
            "0.0228162, 0.0842297, 0.129479, 0.205788, 0.334815, 0.550391, 0.910319", \
            "0.025534, 0.085256, 0.129962, 0.206038, 0.335057, 0.550588, 0.909942", \
            "0.03095, 0.087673, 0.131433, 0.206854, 0.335424, 0.550767, 0.910385" \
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
            "0.00860369, 0.00909744, 0.00916578, 0.00920808, 0.00923334, 0.00924817, 0.00926167", \
            "0.00833366, 0.00876804, 0.0088527, 0.00891516, 0.00895284, 0.00898027, 0.00899089", \
            "0.00824941, 0.00863436, 0.00872412, 0.00879666, 0.00885144, 0.00888055, 0.00889921", \
            "0.0082549, 0.00855258, 0.00864798, 0.00873024, 0.00879534, 0.00884077, 0.00887491", \
            "0.00854689, 0.00870468, 0.00879678, 0.00887934, 0.00895842, 0.00902155, 0.00906691", \
            "0.00965506, 0.0095925, 0.0096498, 0.00972372, 0.00980226, 0.00987637, 0.00993703", \
            "0.0126794, 0.0122635, 0.0122633, 0.0122899, 0.0123407, 0.01241, 0.0124787" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00795778, 0.00842059, 0.00851437, 0.00859087, 0.00864253, 0.00868087, 0.00871891", \
            "0.00778372, 0.00817477, 0.00827797, 0.00835885, 0.00842647, 0.00847591, 0.00851533", \
            "0.00783154, 0.00815718, 0.00826326, 0.00835153, 0.00842395, 0.00848761, 0.00852871", \
            "0.00808093, 0.00829494, 0.0083958, 0.0084879, 0.00857221, 0.00863809, 0.00869005", \
            "0.00876787, 0.00881034, 0.00889194, 0.00898338, 0.00906606, 0.00914623, 0.00920599", \
            "0.0103742, 0.0101501, 0.0102061, 0.0102694, 0.0103565, 0.0104308, 0.010487", \
            "0.0138428, 0.0132279, 0.0132152, 0.0132496, 0.0133289, 0.0133844, 0.0134321" \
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
            "0.00773556, 0.00817602, 0.00824574, 0.00829611, 0.0083427, 0.00836665, 0.00839461", \
            "0.0076278, 0.00802947, 0.00811335, 0.00817401, 0.0082221, 0.00825601, 0.00828031", \
            "0.0076212, 0.00798513, 0.00807123, 0.00814035, 0.0081951, 0.00823471, 0.00826051", \
            "0.00769845, 0.00799431, 0.00808686, 0.00816456, 0.0082266, 0.00826891, 0.00830071", \
            "0.00799437, 0.00816864, 0.0082542, 0.00833481, 0.0084033, 0.00845671, 0.00849301", \
            "0.00878733, 0.00875916, 0.00882636, 0.00889785, 0.0089706, 0.00902851, 0.00907201", \
            "0.0105848, 0.0102217, 0.0102469, 0.0102947, 0.0103467, 0.0104001, 0.0104481" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838248, 0.00882723, 0.00889185, 0.00893439, 0.0089601, 0.00897655, 0.00898861", \
            "0.00823317, 0.00863055, 0.00870519, 0.00876039, 0.0087978, 0.00882091, 0.00883591", \
            "0.00821106, 0.00857088, 0.00864864, 0.00870978, 0.0087537, 0.00878311, 0.00880081", \
            "0.00828105, 0.00857772, 0.00865581, 0.00872163, 0.0087738, 0.00881131, 0.00883651", \
            "0.00857118, 0.00876837, 0.00883983, 0.00890466, 0.0089658, 0.00900871, 0.00904081", \
            "0.00935385, 0.00936546, 0.00942498, 0.00948345, 0.0095415, 0.00959011, 0.00962851", \
            "0.0111832, 0.0108893, 0.0109146, 0.0109549, 0.0109974, 0.0110445, 0.0110859" \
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
            "0.00997856, 0.010426, 0.0105037, 0.0105593, 0.0105977, 0.0106266, 0.0106417", \
            "0.00982996, 0.010231, 0.0103178, 0.0103853, 0.0104362, 0.0104685, 0.0104938", \
            "0.00978358, 0.010139, 0.0102311, 0.010307, 0.0103632, 0.010403, 0.010427", \
            "0.00980701, 0.0100786, 0.0101733, 0.0102579, 0.0103261, 0.0103781, 0.010413", \
            "0.0100824, 0.0102154, 0.0102991, 0.0103853, 0.0104668, 0.010531, 0.0105814", \
            "0.0111287, 0.0110471, 0.0110968, 0.0111649, 0.0112464, 0.0113229, 0.0113867", \
            "0.0140145, 0.0135925, 0.0135865, 0.0136142, 0.0136624, 0.0137296, 0.0137952" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00797751, 0.00845977, 0.00855901, 0.00864781, 0.00870175, 0.00875503, 0.00881521", \
            "0.00781802, 0.00823981, 0.00834871, 0.00842641, 0.00849703, 0.00855499, 0.00860377", \
            "0.00780127, 0.00817518, 0.00828, 0.00836455, 0.00844573, 0.00850597, 0.00854425", \
            "0.00788056, 0.00815676, 0.00826206, 0.00835584, 0.00843559, 0.00849853, 0.00855295", \
            "0.00829135, 0.00840732, 0.00850086, 0.00859722, 0.00868338, 0.00875185, 0.00881413", \
            "0.00957528, 0.00947388, 0.00952326, 0.0095982, 0.00967788, 0.00975205, 0.00980959", \
            "0.0126274, 0.0121894, 0.0122007, 0.0122437, 0.0123017, 0.0123709, 0.0124356" \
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
            "0.00778845, 0.00823644, 0.00831294, 0.00836853, 0.0084081, 0.00843595, 0.00845611", \
            "0.0076952, 0.00810198, 0.00818556, 0.00825, 0.0082938, 0.00832741, 0.00834871", \
            "0.00769735, 0.00806652, 0.00815502, 0.00822474, 0.0082734, 0.00830821, 0.00833551", \
            "0.00779841, 0.00809634, 0.00818502, 0.00826335, 0.0083253, 0.00836671, 0.00839701", \
            "0.00813282, 0.00830931, 0.00839214, 0.00847083, 0.0085389, 0.00858991, 0.00862741", \
            "0.00896211, 0.00894123, 0.00900804, 0.00907566, 0.0091443, 0.00919891, 0.00924451", \
            "0.0108, 0.0104496, 0.0104723, 0.0105156, 0.0105663, 0.0106188, 0.0106668" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0082815, 0.00872205, 0.0087828, 0.0088191, 0.0088398, 0.00885595, 0.00886081", \
            "0.00817029, 0.00858783, 0.00865845, 0.00870756, 0.0087387, 0.00875521, 0.00876571", \
            "0.00813243, 0.00852231, 0.008598, 0.00865419, 0.0086925, 0.00871501, 0.00872821", \
            "0.008136, 0.00847392, 0.00855255, 0.00861693, 0.0086631, 0.00869401, 0.00871321", \
            "0.00829062, 0.00853974, 0.00861666, 0.00868704, 0.0087423, 0.00878041, 0.00880741", \
            "0.00885906, 0.00894912, 0.0090147, 0.00908145, 0.0091386, 0.00918631, 0.00922171", \
            "0.0103806, 0.0101997, 0.0102344, 0.0102779, 0.010326, 0.0103701, 0.01041" \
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
            "0.0842639, 0.159108, 0.20356, 0.275438, 0.395457, 0.5951, 0.927493", \
            "0.118664, 0.194358, 0.238929, 0.310978, 0.431055, 0.630459, 0.963002", \
            "0.143871, 0.221381, 0.26607, 0.338227, 0.458275, 0.65784, 0.990378", \
            "0.181091, 0.26277, 0.30763, 0.379924, 0.499994, 0.699542, 1.032", \
            "0.231408, 0.322338, 0.367649, 0.439761, 0.559774, 0.759735, 1.09216", \
            "0.295142, 0.403891, 0.450698, 0.522845, 0.642552, 0.842176, 1.17462", \
            "0.371657, 0.509324, 0.56205, 0.63593, 0.755594, 0.954865, 1.28736" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243452, 0.111281, 0.172057, 0.27404, 0.447209, 0.736441, 1.21919", \
            "0.0263481, 0.111855, 0.172356, 0.274179, 0.447011, 0.736503, 1.21926", \
            "0.0293659, 0.113011, 0.173106, 0.27453, 0.447371, 0.73653, 1.21914", \
            "0.0353779, 0.115592, 0.174661, 0.275548, 0.447811, 0.736897, 1.21912", \
            "0.0454721, 0.121572, 0.178052, 0.277152, 0.448817, 0.737665, 1.21997", \
            "0.060617, 0.135974, 0.186891, 0.28104, 0.450198, 0.738593, 1.22075", \
            "0.083263, 0.166615, 0.209676, 0.293781, 0.455547, 0.741014, 1.2225" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0840702, 0.14909, 0.186147, 0.244126, 0.339848, 0.499117, 0.764036", \
            "0.119547, 0.185242, 0.222396, 0.280437, 0.376141, 0.535396, 0.800546", \
            "0.148281, 0.215935, 0.253265, 0.31138, 0.407196, 0.566239, 0.831655", \
            "0.192214, 0.264929, 0.302731, 0.36104, 0.456853, 0.616046, 0.88127", \
            "0.25389, 0.336932, 0.375926, 0.43463, 0.53059, 0.689876, 0.95499", \
            "0.337242, 0.43823, 0.480083, 0.539902, 0.63578, 0.7952, 1.05984", \
            "0.44961, 0.57871, 0.62706, 0.69058, 0.78762, 0.94668, 1.21139" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219165, 0.08904, 0.133806, 0.208229, 0.335532, 0.550521, 0.910028", \
            "0.023217, 0.08946, 0.133944, 0.208256, 0.335527, 0.55062, 0.91003", \
            "0.025912, 0.090839, 0.13479, 0.208646, 0.335618, 0.550598, 0.909548", \
            "0.031862, 0.094599, 0.137231, 0.210068, 0.336162, 0.550829, 0.90993", \
            "0.042222, 0.103119, 0.143121, 0.213374, 0.337972, 0.551856, 0.91069", \
            "0.057912, 0.12021, 0.155752, 0.220684, 0.341641, 0.55386, 0.91212", \
            "0.08171, 0.15177, 0.18174, 0.23789, 0.35079, 0.55777, 0.91399" \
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
            "0.0886835, 0.163513, 0.207957, 0.27995, 0.399865, 0.599412, 0.931777", \
            "0.120503, 0.196053, 0.240578, 0.312531, 0.432524, 0.632057, 0.964652", \
            "0.144596, 0.221683, 0.266341, 0.338389, 0.45828, 0.658002, 0.99047", \
            "0.181568, 0.262166, 0.307081, 0.379298, 0.49922, 0.698724, 1.03137", \
            "0.232868, 0.321257, 0.366759, 0.438983, 0.558908, 0.758786, 1.0911", \
            "0.298191, 0.40224, 0.449363, 0.521935, 0.641913, 0.841447, 1.17383", \
            "0.378071, 0.508835, 0.561073, 0.635713, 0.755993, 0.955547, 1.28801" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243497, 0.111305, 0.172067, 0.274127, 0.447198, 0.736469, 1.21913", \
            "0.0255989, 0.111661, 0.172227, 0.274124, 0.447203, 0.736486, 1.21901", \
            "0.0276538, 0.112597, 0.172818, 0.274358, 0.447139, 0.736398, 1.21912", \
            "0.0319308, 0.114804, 0.174201, 0.275176, 0.447599, 0.736715, 1.2192", \
            "0.0402596, 0.119975, 0.177326, 0.276704, 0.448287, 0.737126, 1.2196", \
            "0.054082, 0.132186, 0.185128, 0.280494, 0.449801, 0.737997, 1.2202", \
            "0.07456, 0.158714, 0.205036, 0.292164, 0.455178, 0.740542, 1.2218" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0904665, 0.157009, 0.194011, 0.251984, 0.347799, 0.507245, 0.772347", \
            "0.127296, 0.194286, 0.231334, 0.2894, 0.385333, 0.544644, 0.809619", \
            "0.157786, 0.226376, 0.263582, 0.321714, 0.417607, 0.576761, 0.842125", \
            "0.205358, 0.278339, 0.315927, 0.374247, 0.470262, 0.629528, 0.89483", \
            "0.273283, 0.355654, 0.394255, 0.452942, 0.54887, 0.708337, 0.97357", \
            "0.3653, 0.464512, 0.505646, 0.565292, 0.6613, 0.8206, 1.08585", \
            "0.48989, 0.6147, 0.66141, 0.72416, 0.82096, 0.98016, 1.2449" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229619, 0.089866, 0.13413, 0.208317, 0.33569, 0.550828, 0.910342", \
            "0.023954, 0.09014, 0.134182, 0.208413, 0.335687, 0.550892, 0.910319", \
            "0.026305, 0.091221, 0.134893, 0.208618, 0.33588, 0.550939, 0.910274", \
            "0.031647, 0.09445, 0.137007, 0.20984, 0.336455, 0.551077, 0.91009", \
            "0.041675, 0.102089, 0.14219, 0.212814, 0.337913, 0.551945, 0.91094", \
            "0.056887, 0.117655, 0.153601, 0.219458, 0.341238, 0.55378, 0.91225", \
            "0.07925, 0.14588, 0.17648, 0.23431, 0.34934, 0.55759, 0.91445" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00838248, 0.00882723, 0.00889185, 0.00893439, 0.0089601, 0.00897655, 0.00898861", \
            "0.00823317, 0.00863055, 0.00870519, 0.00876039, 0.0087978, 0.00882091, 0.00883591", \
            "0.00821106, 0.00857088, 0.00864864, 0.00870978, 0.0087537, 0.00878311, 0.00880081", \
            "0.00828105, 0.00857772, 0.00865581, 0.00872163, 0.0087738, 0.00881131, 0.00883651", \
            "0.00857118, 0.00876837, 0.00883983, 0.00890466, 0.0089658, 0.00900871, 0.00904081", \
            "0.00935385, 0.00936546, 0.00942498, 0.00948345, 0.0095415, 0.00959011, 0.00962851", \
            "0.0111832, 0.0108893, 0.0109146, 0.0109549, 0.0109974, 0.0110445, 0.0110859" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773556, 0.00817602, 0.00824574, 0.00829611, 0.0083427, 0.00836665, 0.00839461", \
            "0.0076278, 0.00802947, 0.00811335, 0.00817401, 0.0082221, 0.00825601, 0.00828031", \
            "0.0076212, 0.00798513, 0.00807123, 0.00814035, 0.0081951, 0.00823471, 0.00826051", \
            "0.00769845, 0.00799431, 0.00808686, 0.00816456, 0.0082266, 0.00826891, 0.00830071", \
            "0.00799437, 0.00816864, 0.0082542, 0.00833481, 0.0084033, 0.00845671, 0.00849301", \
            "0.00878733, 0.00875916, 0.00882636, 0.00889785, 0.0089706, 0.00902851, 0.00907201", \
            "0.0105848, 0.0102217, 0.0102469, 0.0102947, 0.0103467, 0.0104001, 0.0104481" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0082815, 0.00872205, 0.0087828, 0.0088191, 0.0088398, 0.00885595, 0.00886081", \
            "0.00817029, 0.00858783, 0.00865845, 0.00870756, 0.0087387, 0.00875521, 0.00876571", \
            "0.00813243, 0.00852231, 0.008598, 0.00865419, 0.0086925, 0.00871501, 0.00872821", \
            "0.008136, 0.00847392, 0.00855255, 0.00861693, 0.0086631, 0.00869401, 0.00871321", \
            "0.00829062, 0.00853974, 0.00861666, 0.00868704, 0.0087423, 0.00878041, 0.00880741", \
            "0.00885906, 0.00894912, 0.0090147, 0.00908145, 0.0091386, 0.00918631, 0.00922171", \
            "0.0103806, 0.0101997, 0.0102344, 0.0102779, 0.010326, 0.0103701, 0.01041" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00778845, 0.00823644, 0.00831294, 0.00836853, 0.0084081, 0.00843595, 0.00845611", \
            "0.0076952, 0.00810198, 0.00818556, 0.00825, 0.0082938, 0.00832741, 0.00834871", \
            "0.00769735, 0.00806652, 0.00815502, 0.00822474, 0.0082734, 0.00830821, 0.00833551", \
            "0.00779841, 0.00809634, 0.00818502, 0.00826335, 0.0083253, 0.00836671, 0.00839701", \
            "0.00813282, 0.00830931, 0.00839214, 0.00847083, 0.0085389, 0.00858991, 0.00862741", \
            "0.00896211, 0.00894123, 0.00900804, 0.00907566, 0.0091443, 0.00919891, 0.00924451", \
            "0.0108, 0.0104496, 0.0104723, 0.0105156, 0.0105663, 0.0106188, 0.0106668" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00552639;
      rise_capacitance : 0.00550227;
      rise_capacitance_range (0.00526318, 0.0057129);
      fall_capacitance : 0.00555051;
      fall_capacitance_range (0.00530592, 0.00575898);
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00647233;
      rise_capacitance : 0.00652298;
      rise_capacitance_range (0.00646823, 0.00658419);
      fall_capacitance : 0.00642168;
      fall_capacitance_range (0.00635295, 0.00649447);
    }
  }
}
