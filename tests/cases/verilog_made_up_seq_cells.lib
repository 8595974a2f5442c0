/* Made-up sequential cells and numbers for the tests of char/verilog.py */
library (verilog_seq_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (MPW_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (DFFRN_X1) {
    area : 48.99;
    cell_leakage_power : 512.4;
    leakage_power () {
      value : 444.5;
      when : "!CLK&!RN&!Q";
    }
    ff (IQ,IQN) {
      clear : "!RN";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.053401, 0.036091, 0.010125, -0.033151", \
            "0.10986, 0.095526, 0.07402, 0.038177", \
            "0.20013, 0.19025, 0.17544, 0.15074", \
            "0.36544, 0.363, 0.35933, 0.35322" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.082662, 0.062393, 0.031989, -0.018684", \
            "0.14857, 0.13202, 0.10719, 0.065811", \
            "0.25116, 0.24018, 0.22372, 0.19627", \
            "0.43205, 0.43036, 0.42783, 0.42361" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.030705, 6.3715e-05, 0.046217, 0.12314", \
            "-0.052896, -0.024605, 0.017832, 0.088559", \
            "-0.083394, -0.05882, -0.021958, 0.039478", \
            "-0.12679, -0.10841, -0.080842, -0.034891" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.023649, 0.011618, 0.064519, 0.15269", \
            "-0.049074, -0.015789, 0.034138, 0.11735", \
            "-0.085353, -0.055041, -0.009574, 0.066205", \
            "-0.14086, -0.11551, -0.077472, -0.014082" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.16368, 0.21141, 0.29322, 0.45682" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14258, 0.18756, 0.26431, 0.417" \
          );
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.094787, 0.080951, 0.060198, 0.02561", \
            "0.13106, 0.11995, 0.10329, 0.075513", \
            "0.19012, 0.1831, 0.17257, 0.15501", \
            "0.30095, 0.30074, 0.30042, 0.2999" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.060686, -0.034867, 0.0038612, 0.068408", \
            "-0.077639, -0.053555, -0.017428, 0.042782", \
            "-0.10121, -0.079729, -0.047505, 0.0062022", \
            "-0.13554, -0.1184, -0.092677, -0.049809" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (MPW_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.20449, 0.24751, 0.32318, 0.47904" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3156, 0.34716, 0.36871, 0.40416, 0.46329, 0.56153, 0.72488", \
            "0.33242, 0.36568, 0.38785, 0.4241, 0.48426, 0.58384, 0.7489", \
            "0.34895, 0.38323, 0.40578, 0.44251, 0.50331, 0.6037, 0.76982", \
            "0.38198, 0.41779, 0.44089, 0.47834, 0.54006, 0.64165, 0.80932", \
            "0.44794, 0.48595, 0.50986, 0.54835, 0.61141, 0.71474, 0.88464", \
            "0.57942, 0.62057, 0.64564, 0.6856, 0.75058, 0.85637, 1.0295", \
            "0.84191, 0.88752, 0.91422, 0.95628, 1.024, 1.1333, 1.3109" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03447, 0.17111, 0.26627, 0.42365, 0.68717, 1.1264, 1.8584", \
            "0.06957, 0.20621, 0.30137, 0.45875, 0.72227, 1.1615, 1.8935", \
            "0.1044, 0.24104, 0.3362, 0.49358, 0.7571, 1.1963, 1.9283", \
            "0.17433, 0.31097, 0.40613, 0.56351, 0.82703, 1.2662, 1.9982", \
            "0.31446, 0.4511, 0.54626, 0.70364, 0.96716, 1.4064, 2.1384", \
            "0.59445, 0.73109, 0.82625, 0.98363, 1.2471, 1.6864, 2.4183", \
            "1.1544, 1.2911, 1.3862, 1.5436, 1.8071, 2.2463, 2.9783" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29566, 0.32174, 0.33957, 0.36894, 0.41793, 0.49935, 0.63476", \
            "0.31393, 0.34128, 0.35958, 0.38954, 0.43931, 0.52173, 0.65843", \
            "0.33193, 0.36006, 0.37864, 0.40897, 0.45921, 0.54224, 0.67973", \
            "0.36797, 0.39724, 0.41624, 0.4471, 0.49804, 0.58197, 0.72062", \
            "0.44002, 0.47094, 0.49055, 0.52219, 0.57413, 0.65936, 0.79969", \
            "0.58374, 0.61701, 0.63749, 0.67023, 0.72361, 0.8107, 0.95342", \
            "0.87083, 0.90744, 0.92914, 0.96346, 1.0189, 1.1086, 1.2547" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030112, 0.12643, 0.19351, 0.30445, 0.49021, 0.79981, 1.3158", \
            "0.062872, 0.15919, 0.22627, 0.33721, 0.52297, 0.83257, 1.3486", \
            "0.09538, 0.1917, 0.25878, 0.36972, 0.55548, 0.86508, 1.3811", \
            "0.16065, 0.25697, 0.32405, 0.43499, 0.62075, 0.93035, 1.4463", \
            "0.29144, 0.38776, 0.45484, 0.56578, 0.75154, 1.0611, 1.5771", \
            "0.55276, 0.64908, 0.71616, 0.8271, 1.0129, 1.3225, 1.8385", \
            "1.0754, 1.1717, 1.2388, 1.3497, 1.5355, 1.8451, 2.3611" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.20483, 0.22985, 0.247, 0.27525, 0.32241, 0.40083, 0.53127", \
            "0.21993, 0.246, 0.26354, 0.29229, 0.3401, 0.41935, 0.55087", \
            "0.2348, 0.26152, 0.2793, 0.30835, 0.35655, 0.43631, 0.56848", \
            "0.26457, 0.29225, 0.31037, 0.33987, 0.38866, 0.46916, 0.6023", \
            "0.3241, 0.35315, 0.37178, 0.40192, 0.45155, 0.53313, 0.66767", \
            "0.44283, 0.47384, 0.49319, 0.52426, 0.57508, 0.65821, 0.79475", \
            "0.67999, 0.71379, 0.73416, 0.76654, 0.81907, 0.9044, 1.0438" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02864, 0.12272, 0.18824, 0.2966, 0.47804, 0.78044, 1.2844", \
            "0.05984, 0.15392, 0.21944, 0.3278, 0.50924, 0.81164, 1.3156", \
            "0.0908, 0.18488, 0.2504, 0.35876, 0.5402, 0.8426, 1.3466", \
            "0.15296, 0.24704, 0.31256, 0.42092, 0.60236, 0.90476, 1.4088", \
            "0.27752, 0.3716, 0.43712, 0.54548, 0.72692, 1.0293, 1.5333", \
            "0.5264, 0.62048, 0.686, 0.79436, 0.9758, 1.2782, 1.7822", \
            "1.0242, 1.1182, 1.1838, 1.2921, 1.4736, 1.776, 2.28" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0040103, 0.0040327, 0.0040483, 0.0040741, 0.0041173, 0.0041893, 0.0043093", \
            "0.0040493, 0.0040717, 0.0040873, 0.0041131, 0.0041563, 0.0042283, 0.0043483", \
            "0.004088, 0.0041104, 0.004126, 0.0041518, 0.004195, 0.004267, 0.004387", \
            "0.0041657, 0.0041881, 0.0042037, 0.0042295, 0.0042727, 0.0043447, 0.0044647", \
            "0.0043214, 0.0043438, 0.0043594, 0.0043852, 0.0044284, 0.0045004, 0.0046204", \
            "0.0046325, 0.0046549, 0.0046705, 0.0046963, 0.0047395, 0.0048115, 0.0049315", \
            "0.0052547, 0.0052771, 0.0052927, 0.0053185, 0.0053617, 0.0054337, 0.0055537" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0042121, 0.0042322, 0.0042463, 0.0042695, 0.0043084, 0.0043732, 0.0044812", \
            "0.0042589, 0.004279, 0.0042931, 0.0043163, 0.0043552, 0.00442, 0.004528", \
            "0.0043053, 0.0043255, 0.0043395, 0.0043627, 0.0044016, 0.0044664, 0.0045744", \
            "0.0043985, 0.0044187, 0.0044327, 0.004456, 0.0044948, 0.0045596, 0.0046676", \
            "0.0045854, 0.0046055, 0.0046196, 0.0046428, 0.0046817, 0.0047465, 0.0048545", \
            "0.0049587, 0.0049789, 0.0049929, 0.0050161, 0.005055, 0.0051198, 0.0052278", \
            "0.0057053, 0.0057255, 0.0057395, 0.0057628, 0.0058016, 0.0058664, 0.0059744" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0021081, 0.0021238, 0.0021347, 0.0021528, 0.002183, 0.0022334, 0.0023174", \
            "0.0021393, 0.002155, 0.0021659, 0.002184, 0.0022142, 0.0022646, 0.0023486", \
            "0.0021703, 0.002186, 0.0021969, 0.002215, 0.0022452, 0.0022956, 0.0023796", \
            "0.0022325, 0.0022481, 0.0022591, 0.0022771, 0.0023074, 0.0023578, 0.0024418", \
            "0.002357, 0.0023727, 0.0023836, 0.0024017, 0.0024319, 0.0024823, 0.0025663", \
            "0.0026059, 0.0026216, 0.0026325, 0.0026506, 0.0026808, 0.0027312, 0.0028152", \
            "0.0031037, 0.0031193, 0.0031303, 0.0031483, 0.0031786, 0.003229, 0.003313" \
          );
        }
      }
    }
  }
  cell (SYNC2RN_X1) {
    area : 93.52;
    cell_leakage_power : 512.4;
    leakage_power () {
      value : 444.5;
      when : "!CLK&!RN&!Q";
    }
    ff (IQ1,IQN1) {
      clear : "!RN";
      clocked_on : "CLK";
      next_state : "D";
    }
    ff (IQ,IQN) {
      clear : "!RN";
      clocked_on : "CLK";
      next_state : "IQ1";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.056401, 0.039091, 0.013125, -0.030151", \
            "0.11286, 0.098526, 0.07702, 0.041177", \
            "0.20313, 0.19325, 0.17844, 0.15374", \
            "0.36844, 0.366, 0.36233, 0.35622" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.085662, 0.065393, 0.034989, -0.015684", \
            "0.15157, 0.13502, 0.11019, 0.068811", \
            "0.25416, 0.24318, 0.22672, 0.19927", \
            "0.43505, 0.43336, 0.43083, 0.42661" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.032705, -0.0019363, 0.044217, 0.12114", \
            "-0.054896, -0.026605, 0.015832, 0.086559", \
            "-0.085394, -0.06082, -0.023958, 0.037478", \
            "-0.12879, -0.11041, -0.082842, -0.036891" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.025649, 0.0096182, 0.062519, 0.15069", \
            "-0.051074, -0.017789, 0.032138, 0.11535", \
            "-0.087353, -0.057041, -0.011574, 0.064205", \
            "-0.14286, -0.11751, -0.079472, -0.016082" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.16968, 0.21741, 0.29922, 0.46282" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.14858, 0.19356, 0.27031, 0.423" \
          );
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.10179, 0.087951, 0.067198, 0.03261", \
            "0.13806, 0.12695, 0.11029, 0.082513", \
            "0.19712, 0.1901, 0.17957, 0.16201", \
            "0.30795, 0.30774, 0.30742, 0.3069" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.057686, -0.031867, 0.0068612, 0.071408", \
            "-0.074639, -0.050555, -0.014428, 0.045782", \
            "-0.098212, -0.076729, -0.044505, 0.0092022", \
            "-0.13254, -0.1154, -0.089677, -0.046809" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.22249, 0.26551, 0.34118, 0.49704" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          values ( \
            "0.33561, 0.3674, 0.3891, 0.42481, 0.48437, 0.58333, 0.74788", \
            "0.35243, 0.38591, 0.40824, 0.44474, 0.50534, 0.60564, 0.7719", \
            "0.36896, 0.40347, 0.42617, 0.46316, 0.52439, 0.6255, 0.79282", \
            "0.40199, 0.43802, 0.46128, 0.49899, 0.56114, 0.66345, 0.83232", \
            "0.46795, 0.50619, 0.53025, 0.569, 0.63249, 0.73654, 0.90764", \
            "0.59943, 0.64081, 0.66603, 0.70624, 0.77166, 0.87817, 1.0525", \
            "0.86192, 0.90776, 0.93461, 0.97693, 1.0451, 1.1551, 1.3339" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.03447, 0.17111, 0.26627, 0.42365, 0.68717, 1.1264, 1.8584", \
            "0.06957, 0.20621, 0.30137, 0.45875, 0.72227, 1.1615, 1.8935", \
            "0.1044, 0.24104, 0.3362, 0.49358, 0.7571, 1.1963, 1.9283", \
            "0.17433, 0.31097, 0.40613, 0.56351, 0.82703, 1.2662, 1.9982", \
            "0.31446, 0.4511, 0.54626, 0.70364, 0.96716, 1.4064, 2.1384", \
            "0.59445, 0.73109, 0.82625, 0.98363, 1.2471, 1.6864, 2.4183", \
            "1.1544, 1.2911, 1.3862, 1.5436, 1.8071, 2.2463, 2.9783" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.30567, 0.33197, 0.34996, 0.37959, 0.42901, 0.51115, 0.64776", \
            "0.32394, 0.35151, 0.36997, 0.40019, 0.45039, 0.53353, 0.67143", \
            "0.34194, 0.37029, 0.38903, 0.41962, 0.47029, 0.55404, 0.69273", \
            "0.37798, 0.40747, 0.42663, 0.45775, 0.50912, 0.59377, 0.73362", \
            "0.45003, 0.48117, 0.50094, 0.53283, 0.58521, 0.67116, 0.81269", \
            "0.59375, 0.62725, 0.64788, 0.68088, 0.73469, 0.8225, 0.96642", \
            "0.88084, 0.91768, 0.93953, 0.97411, 1.03, 1.1204, 1.2677" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.030112, 0.12643, 0.19351, 0.30445, 0.49021, 0.79981, 1.3158", \
            "0.062872, 0.15919, 0.22627, 0.33721, 0.52297, 0.83257, 1.3486", \
            "0.09538, 0.1917, 0.25878, 0.36972, 0.55548, 0.86508, 1.3811", \
            "0.16065, 0.25697, 0.32405, 0.43499, 0.62075, 0.93035, 1.4463", \
            "0.29144, 0.38776, 0.45484, 0.56578, 0.75154, 1.0611, 1.5771", \
            "0.55276, 0.64908, 0.71616, 0.8271, 1.0129, 1.3225, 1.8385", \
            "1.0754, 1.1717, 1.2388, 1.3497, 1.5355, 1.8451, 2.3611" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.21484, 0.24008, 0.25739, 0.2859, 0.33349, 0.41263, 0.54427", \
            "0.22994, 0.25624, 0.27393, 0.30294, 0.35118, 0.43115, 0.56387", \
            "0.24481, 0.27176, 0.28969, 0.319, 0.36763, 0.44811, 0.58148", \
            "0.27458, 0.30248, 0.32076, 0.35052, 0.39974, 0.48096, 0.6153", \
            "0.33411, 0.36338, 0.38217, 0.41257, 0.46263, 0.54493, 0.68067", \
            "0.45284, 0.48407, 0.50358, 0.53491, 0.58616, 0.67001, 0.80775", \
            "0.69, 0.72402, 0.74455, 0.77719, 0.83015, 0.9162, 1.0568" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.02864, 0.12272, 0.18824, 0.2966, 0.47804, 0.78044, 1.2844", \
            "0.05984, 0.15392, 0.21944, 0.3278, 0.50924, 0.81164, 1.3156", \
            "0.0908, 0.18488, 0.2504, 0.35876, 0.5402, 0.8426, 1.3466", \
            "0.15296, 0.24704, 0.31256, 0.42092, 0.60236, 0.90476, 1.4088", \
            "0.27752, 0.3716, 0.43712, 0.54548, 0.72692, 1.0293, 1.5333", \
            "0.5264, 0.62048, 0.686, 0.79436, 0.9758, 1.2782, 1.7822", \
            "1.0242, 1.1182, 1.1838, 1.2921, 1.4736, 1.776, 2.28" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
            "0.0040103, 0.0040327, 0.0040483, 0.0040741, 0.0041173, 0.0041893, 0.0043093", \
            "0.0040493, 0.0040717, 0.0040873, 0.0041131, 0.0041563, 0.0042283, 0.0043483", \
            "0.004088, 0.0041104, 0.004126, 0.0041518, 0.004195, 0.004267, 0.004387", \
            "0.0041657, 0.0041881, 0.0042037, 0.0042295, 0.0042727, 0.0043447, 0.0044647", \
            "0.0043214, 0.0043438, 0.0043594, 0.0043852, 0.0044284, 0.0045004, 0.0046204", \
            "0.0046325, 0.0046549, 0.0046705, 0.0046963, 0.0047395, 0.0048115, 0.0049315", \
            "0.0052547, 0.0052771, 0.0052927, 0.0053185, 0.0053617, 0.0054337, 0.0055537" \
          );
        }
        fall_power (POWER_7x7) {
          values ( \
            "0.0042121, 0.0042322, 0.0042463, 0.0042695, 0.0043084, 0.0043732, 0.0044812", \
            "0.0042589, 0.004279, 0.0042931, 0.0043163, 0.0043552, 0.00442, 0.004528", \
            "0.0043053, 0.0043255, 0.0043395, 0.0043627, 0.0044016, 0.0044664, 0.0045744", \
            "0.0043985, 0.0044187, 0.0044327, 0.004456, 0.0044948, 0.0045596, 0.0046676", \
            "0.0045854, 0.0046055, 0.0046196, 0.0046428, 0.0046817, 0.0047465, 0.0048545", \
            "0.0049587, 0.0049789, 0.0049929, 0.0050161, 0.005055, 0.0051198, 0.0052278", \
            "0.0057053, 0.0057255, 0.0057395, 0.0057628, 0.0058016, 0.0058664, 0.0059744" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7) {
          values ( \
            "0.0021081, 0.0021238, 0.0021347, 0.0021528, 0.002183, 0.0022334, 0.0023174", \
            "0.0021393, 0.002155, 0.0021659, 0.002184, 0.0022142, 0.0022646, 0.0023486", \
            "0.0021703, 0.002186, 0.0021969, 0.002215, 0.0022452, 0.0022956, 0.0023796", \
            "0.0022325, 0.0022481, 0.0022591, 0.0022771, 0.0023074, 0.0023578, 0.0024418", \
            "0.002357, 0.0023727, 0.0023836, 0.0024017, 0.0024319, 0.0024823, 0.0025663", \
            "0.0026059, 0.0026216, 0.0026325, 0.0026506, 0.0026808, 0.0027312, 0.0028152", \
            "0.0031037, 0.0031193, 0.0031303, 0.0031483, 0.0031786, 0.003229, 0.003313" \
          );
        }
      }
    }
  }
  cell (RSTSYNC_X1) {
    area : 90.72;
    cell_leakage_power : 512.4;
    leakage_power () {
      value : 444.5;
      when : "!CLK&!RN&!Q";
    }
    ff (IQ1,IQN1) {
      clear : "!RN";
      clocked_on : "CLK";
      next_state : "RN";
    }
    ff (IQ,IQN) {
      clear : "!RN";
      clocked_on : "CLK";
      next_state : "IQ1";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.16668, 0.21441, 0.29622, 0.45982" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.14558, 0.19056, 0.26731, 0.42" \
          );
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.097787, 0.083951, 0.063198, 0.02861", \
            "0.13406, 0.12295, 0.10629, 0.078513", \
            "0.19312, 0.1861, 0.17557, 0.15801", \
            "0.30395, 0.30374, 0.30342, 0.3029" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.063686, -0.037867, 0.00086125, 0.065408", \
            "-0.080639, -0.056555, -0.020428, 0.039782", \
            "-0.10421, -0.082729, -0.050505, 0.0032022", \
            "-0.13854, -0.1214, -0.095677, -0.052809" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (MPW_CONSTRAINT_4) {
          values ( \
            "0.22049, 0.26351, 0.33918, 0.49504" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          values ( \
            "0.32559, 0.35693, 0.37832, 0.41352, 0.47221, 0.56973, 0.73188", \
            "0.34241, 0.37545, 0.39746, 0.43345, 0.49318, 0.59204, 0.7559", \
            "0.35894, 0.393, 0.41539, 0.45187, 0.51223, 0.6119, 0.77682", \
            "0.39197, 0.42755, 0.4505, 0.48769, 0.54898, 0.64985, 0.81632", \
            "0.45793, 0.49572, 0.51947, 0.5577, 0.62033, 0.72294, 0.89164", \
            "0.58941, 0.63034, 0.65525, 0.69495, 0.7595, 0.86457, 1.0365", \
            "0.8519, 0.89729, 0.92383, 0.96563, 1.0329, 1.1415, 1.3179" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.03447, 0.17111, 0.26627, 0.42365, 0.68717, 1.1264, 1.8584", \
            "0.06957, 0.20621, 0.30137, 0.45875, 0.72227, 1.1615, 1.8935", \
            "0.1044, 0.24104, 0.3362, 0.49358, 0.7571, 1.1963, 1.9283", \
            "0.17433, 0.31097, 0.40613, 0.56351, 0.82703, 1.2662, 1.9982", \
            "0.31446, 0.4511, 0.54626, 0.70364, 0.96716, 1.4064, 2.1384", \
            "0.59445, 0.73109, 0.82625, 0.98363, 1.2471, 1.6864, 2.4183", \
            "1.1544, 1.2911, 1.3862, 1.5436, 1.8071, 2.2463, 2.9783" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.22485, 0.25032, 0.26778, 0.29655, 0.34457, 0.42443, 0.55727", \
            "0.23995, 0.26647, 0.28432, 0.31359, 0.36226, 0.44295, 0.57687", \
            "0.25482, 0.28199, 0.30008, 0.32965, 0.37871, 0.45991, 0.59448", \
            "0.28459, 0.31272, 0.33115, 0.36117, 0.41082, 0.49276, 0.6283", \
            "0.34412, 0.37361, 0.39256, 0.42322, 0.47371, 0.55673, 0.69367", \
            "0.46285, 0.49431, 0.51397, 0.54555, 0.59724, 0.68181, 0.82075", \
            "0.70001, 0.73426, 0.75494, 0.78784, 0.84123, 0.928, 1.0698" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.02864, 0.12272, 0.18824, 0.2966, 0.47804, 0.78044, 1.2844", \
            "0.05984, 0.15392, 0.21944, 0.3278, 0.50924, 0.81164, 1.3156", \
            "0.0908, 0.18488, 0.2504, 0.35876, 0.5402, 0.8426, 1.3466", \
            "0.15296, 0.24704, 0.31256, 0.42092, 0.60236, 0.90476, 1.4088", \
            "0.27752, 0.3716, 0.43712, 0.54548, 0.72692, 1.0293, 1.5333", \
            "0.5264, 0.62048, 0.686, 0.79436, 0.9758, 1.2782, 1.7822", \
            "1.0242, 1.1182, 1.1838, 1.2921, 1.4736, 1.776, 2.28" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          values ( \
            "0.0040103, 0.0040327, 0.0040483, 0.0040741, 0.0041173, 0.0041893, 0.0043093", \
            "0.0040493, 0.0040717, 0.0040873, 0.0041131, 0.0041563, 0.0042283, 0.0043483", \
            "0.004088, 0.0041104, 0.004126, 0.0041518, 0.004195, 0.004267, 0.004387", \
            "0.0041657, 0.0041881, 0.0042037, 0.0042295, 0.0042727, 0.0043447, 0.0044647", \
            "0.0043214, 0.0043438, 0.0043594, 0.0043852, 0.0044284, 0.0045004, 0.0046204", \
            "0.0046325, 0.0046549, 0.0046705, 0.0046963, 0.0047395, 0.0048115, 0.0049315", \
            "0.0052547, 0.0052771, 0.0052927, 0.0053185, 0.0053617, 0.0054337, 0.0055537" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7) {
          values ( \
            "0.0021081, 0.0021238, 0.0021347, 0.0021528, 0.002183, 0.0022334, 0.0023174", \
            "0.0021393, 0.002155, 0.0021659, 0.002184, 0.0022142, 0.0022646, 0.0023486", \
            "0.0021703, 0.002186, 0.0021969, 0.002215, 0.0022452, 0.0022956, 0.0023796", \
            "0.0022325, 0.0022481, 0.0022591, 0.0022771, 0.0023074, 0.0023578, 0.0024418", \
            "0.002357, 0.0023727, 0.0023836, 0.0024017, 0.0024319, 0.0024823, 0.0025663", \
            "0.0026059, 0.0026216, 0.0026325, 0.0026506, 0.0026808, 0.0027312, 0.0028152", \
            "0.0031037, 0.0031193, 0.0031303, 0.0031483, 0.0031786, 0.003229, 0.003313" \
          );
        }
      }
    }
  }
}
