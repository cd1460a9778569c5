/* made-up values in the shape of the characteriser's output */
library (swante_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (swante_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : swante_typ_1p20V_25C;
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (swante_dom_and2_1) {
    area : 21.7728;
    pin (Y) {
      direction : "output";
      function : "(CLK&A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045274, 0.103514, 0.144074, 0.211154, 0.323474, 0.510674, 0.822674", \
            "0.052294, 0.110534, 0.151094, 0.218174, 0.330494, 0.517694, 0.829694", \
            "0.05926, 0.1175, 0.15806, 0.22514, 0.33746, 0.52466, 0.83666", \
            "0.073246, 0.131486, 0.172046, 0.239126, 0.351446, 0.538646, 0.850646", \
            "0.101272, 0.159512, 0.200072, 0.267152, 0.379472, 0.566672, 0.878672", \
            "0.15727, 0.21551, 0.25607, 0.32315, 0.43547, 0.62267, 0.93467", \
            "0.269266, 0.327506, 0.368066, 0.435146, 0.547466, 0.734666, 1.04667" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016372, 0.105972, 0.168372, 0.271572, 0.444372, 0.732372, 1.21237", \
            "0.017932, 0.107532, 0.169932, 0.273132, 0.445932, 0.733932, 1.21393", \
            "0.01948, 0.10908, 0.17148, 0.27468, 0.44748, 0.73548, 1.21548", \
            "0.022588, 0.112188, 0.174588, 0.277788, 0.450588, 0.738588, 1.21859", \
            "0.028816, 0.118416, 0.180816, 0.284016, 0.456816, 0.744816, 1.22482", \
            "0.04126, 0.13086, 0.19326, 0.29646, 0.46926, 0.75726, 1.23726", \
            "0.066148, 0.155748, 0.218148, 0.321348, 0.494148, 0.782148, 1.26215" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038588, 0.085628, 0.118388, 0.172568, 0.263288, 0.414488, 0.666488", \
            "0.044828, 0.091868, 0.124628, 0.178808, 0.269528, 0.420728, 0.672728", \
            "0.05102, 0.09806, 0.13082, 0.185, 0.27572, 0.42692, 0.67892", \
            "0.063452, 0.110492, 0.143252, 0.197432, 0.288152, 0.439352, 0.691352", \
            "0.088364, 0.135404, 0.168164, 0.222344, 0.313064, 0.464264, 0.716264", \
            "0.13814, 0.18518, 0.21794, 0.27212, 0.36284, 0.51404, 0.76604", \
            "0.237692, 0.284732, 0.317492, 0.371672, 0.462392, 0.613592, 0.865592" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016372, 0.105972, 0.168372, 0.271572, 0.444372, 0.732372, 1.21237", \
            "0.017932, 0.107532, 0.169932, 0.273132, 0.445932, 0.733932, 1.21393", \
            "0.01948, 0.10908, 0.17148, 0.27468, 0.44748, 0.73548, 1.21548", \
            "0.022588, 0.112188, 0.174588, 0.277788, 0.450588, 0.738588, 1.21859", \
            "0.028816, 0.118416, 0.180816, 0.284016, 0.456816, 0.744816, 1.22482", \
            "0.04126, 0.13086, 0.19326, 0.29646, 0.46926, 0.75726, 1.23726", \
            "0.066148, 0.155748, 0.218148, 0.321348, 0.494148, 0.782148, 1.26215" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056646, 0.114886, 0.155446, 0.222526, 0.334846, 0.522046, 0.834046", \
            "0.065226, 0.123466, 0.164026, 0.231106, 0.343426, 0.530626, 0.842626", \
            "0.07374, 0.13198, 0.17254, 0.23962, 0.35194, 0.53914, 0.85114", \
            "0.090834, 0.149074, 0.189634, 0.256714, 0.369034, 0.556234, 0.868234", \
            "0.125088, 0.183328, 0.223888, 0.290968, 0.403288, 0.590488, 0.902488", \
            "0.19353, 0.25177, 0.29233, 0.35941, 0.47173, 0.65893, 0.97093", \
            "0.330414, 0.388654, 0.429214, 0.496294, 0.608614, 0.795814, 1.10781" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016372, 0.105972, 0.168372, 0.271572, 0.444372, 0.732372, 1.21237", \
            "0.017932, 0.107532, 0.169932, 0.273132, 0.445932, 0.733932, 1.21393", \
            "0.01948, 0.10908, 0.17148, 0.27468, 0.44748, 0.73548, 1.21548", \
            "0.022588, 0.112188, 0.174588, 0.277788, 0.450588, 0.738588, 1.21859", \
            "0.028816, 0.118416, 0.180816, 0.284016, 0.456816, 0.744816, 1.22482", \
            "0.04126, 0.13086, 0.19326, 0.29646, 0.46926, 0.75726, 1.23726", \
            "0.066148, 0.155748, 0.218148, 0.321348, 0.494148, 0.782148, 1.26215" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056646, 0.114886, 0.155446, 0.222526, 0.334846, 0.522046, 0.834046", \
            "0.065226, 0.123466, 0.164026, 0.231106, 0.343426, 0.530626, 0.842626", \
            "0.07374, 0.13198, 0.17254, 0.23962, 0.35194, 0.53914, 0.85114", \
            "0.090834, 0.149074, 0.189634, 0.256714, 0.369034, 0.556234, 0.868234", \
            "0.125088, 0.183328, 0.223888, 0.290968, 0.403288, 0.590488, 0.902488", \
            "0.19353, 0.25177, 0.29233, 0.35941, 0.47173, 0.65893, 0.97093", \
            "0.330414, 0.388654, 0.429214, 0.496294, 0.608614, 0.795814, 1.10781" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016372, 0.105972, 0.168372, 0.271572, 0.444372, 0.732372, 1.21237", \
            "0.017932, 0.107532, 0.169932, 0.273132, 0.445932, 0.733932, 1.21393", \
            "0.01948, 0.10908, 0.17148, 0.27468, 0.44748, 0.73548, 1.21548", \
            "0.022588, 0.112188, 0.174588, 0.277788, 0.450588, 0.738588, 1.21859", \
            "0.028816, 0.118416, 0.180816, 0.284016, 0.456816, 0.744816, 1.22482", \
            "0.04126, 0.13086, 0.19326, 0.29646, 0.46926, 0.75726, 1.23726", \
            "0.066148, 0.155748, 0.218148, 0.321348, 0.494148, 0.782148, 1.26215" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00812096, 0.00813216, 0.00813996, 0.00815286, 0.00817446, 0.00821046, 0.00827046", \
            "0.00820676, 0.00821796, 0.00822576, 0.00823866, 0.00826026, 0.00829626, 0.00835626", \
            "0.0082919, 0.0083031, 0.0083109, 0.0083238, 0.0083454, 0.0083814, 0.0084414", \
            "0.00846284, 0.00847404, 0.00848184, 0.00849474, 0.00851634, 0.00855234, 0.00861234", \
            "0.00880538, 0.00881658, 0.00882438, 0.00883728, 0.00885888, 0.00889488, 0.00895488", \
            "0.0094898, 0.009501, 0.0095088, 0.0095217, 0.0095433, 0.0095793, 0.0096393", \
            "0.0108586, 0.0108698, 0.0108776, 0.0108905, 0.0109121, 0.0109481, 0.0110081" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744", \
            "0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864", \
            "0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696", \
            "0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176", \
            "0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632", \
            "0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052", \
            "0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744", \
            "0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864", \
            "0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696", \
            "0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176", \
            "0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632", \
            "0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052", \
            "0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          values ( \
            "0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744, 0.00120744", \
            "0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864, 0.00123864", \
            "0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696, 0.0012696", \
            "0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176, 0.00133176", \
            "0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632, 0.00145632", \
            "0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052, 0.0017052", \
            "0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296, 0.00220296" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00241;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00238;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00412;
    }
  }
}
