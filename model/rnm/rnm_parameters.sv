// Fitted parameters of the real-number models, read at run time from the model bench's parameter file.
`timescale 1ps/1fs
package rnm_parameters;

  localparam int Bands = 8;
  localparam int OscPoints = 9;
  localparam int Codes = 64;
  localparam int NominalCode = 32;
  localparam int Tables = 3;
  localparam int TableCodes[Tables] = '{0, 32, 63};  // codes of the measured charge tables
  localparam int MaxPhasePoints = 64;

  string corner;
  real   vdd_nominal;
  real   window_low;
  real   window_high;
  real   tap_voltage[3];                      // fast end, slow end, closing point
  real   osc_vctrl[OscPoints];
  real   osc_frequency[Bands][OscPoints];     // Hz, band k at index k-1
  real   osc_supply_sensitivity;
  real   icp[Codes];                          // A
  int    pfd_points;
  real   pfd_phase[MaxPhasePoints];           // s, t_div - t_ref
  real   pfd_charge[Tables][MaxPhasePoints];  // C per reference cycle at each of TableCodes
  real   pfd_crossing[Tables];                // s, first downward zero crossing of each table
  real   filter_r;
  real   filter_c1;
  real   filter_c2;

  // PARSING
  function automatic void split(string line, ref string words[$]);
    string word;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // $sscanf returns -1 here once a lone number has used up the word, and 2 when text trails it.
  function automatic bit to_number(string word, output real value);
    string rest;
    int    fields;
    value = 0.0;
    if ($sscanf(word, "%f", value) != 1) return 0;
    fields = $sscanf(word, "%f%s", value, rest);
    if (fields == 2) return 0;
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic string numbers(string words[$], int expected, string key, output real values[$]);
    real value;
    values.delete();
    if (expected > 0 && words.size() - 1 != expected)
      return $sformatf("%s has %0d values where %0d are needed", key, words.size() - 1, expected);
    for (int i = 1; i < words.size(); i++) begin
      if (!to_number(words[i], value)) return $sformatf("%s holds %s, which is not a number", key, words[i]);
      values.push_back(value);
    end
    return "";
  endfunction

  // LOADING
  // Returns an empty string on success, otherwise the reason the file cannot be used.
  function automatic string load(string file);
    string keys[13] = '{"corner", "vdd", "window", "taps", "osc_vctrl", "osc_band", "osc_supply_sens",
                        "icp_code", "pfd_phase", "pfd_charge_code0", "pfd_charge_code32", "pfd_charge_code63",
                        "filter"};
    int    counts[13] = '{1, 1, 2, 3, OscPoints, OscPoints + 1, 1, Codes, -1, -1, -1, -1, 3};
    int    fd;
    int    line_number;
    int    position;
    int    key_index;
    int    band;
    bit    band_seen[Bands];
    string line;
    string key;
    string words[$];
    string error;
    real   values[$];

    fd = $fopen(file, "r");
    if (fd == 0) return $sformatf("%s: cannot open", file);
    position = -1;
    line_number = 0;
    foreach (band_seen[k]) band_seen[k] = 0;

    while ($fgets(line, fd) > 0) begin
      line_number++;
      split(line, words);
      key = words.size() > 0 ? words[0] : "#";
      if (line_number == 1 && (words.size() == 0 || key[0] != "#")) begin
        $fclose(fd);
        return $sformatf("%s:1: the first line must be a comment naming the generator and the corner", file);
      end
      if (key[0] == "#") continue;

      key_index = -1;
      foreach (keys[k]) if (keys[k] == words[0]) key_index = k;
      if (key_index < 0) error = $sformatf("unknown key %s", words[0]);
      else if (key_index > position + 1)
        error = $sformatf("%s missing before %s", keys[position + 1], words[0]);
      else if (key_index < position || (key_index == position && words[0] != "osc_band"))
        error = $sformatf("%s out of order", words[0]);
      else if (key_index == 0)
        error = words.size() == 2 ? "" : "corner needs one name";
      else
        error = numbers(words, counts[key_index], words[0], values);
      if (error != "") begin
        $fclose(fd);
        return $sformatf("%s:%0d: %s", file, line_number, error);
      end
      position = key_index;

      case (words[0])
        "corner": corner = words[1];
        "vdd": vdd_nominal = values[0];
        "window": begin window_low = values[0]; window_high = values[1]; end
        "taps": foreach (tap_voltage[k]) tap_voltage[k] = values[k];
        "osc_vctrl": foreach (osc_vctrl[k]) osc_vctrl[k] = values[k];
        "osc_band": begin
          band = int'(values[0]);
          if (real'(band) != values[0] || band < 1 || band > Bands || band_seen[band - 1]) error = "bad band number";
          else begin
            band_seen[band - 1] = 1;
            for (int k = 0; k < OscPoints; k++) osc_frequency[band - 1][k] = values[k + 1];
          end
        end
        "osc_supply_sens": osc_supply_sensitivity = values[0];
        "icp_code": foreach (icp[k]) icp[k] = values[k];
        "pfd_phase": begin
          if (values.size() < 2 || values.size() > MaxPhasePoints) error = "pfd_phase needs 2 to 64 points";
          pfd_points = values.size();
          for (int k = 0; k < values.size() && k < MaxPhasePoints; k++) pfd_phase[k] = values[k];
        end
        "pfd_charge_code0", "pfd_charge_code32", "pfd_charge_code63": begin
          if (values.size() != pfd_points) error = $sformatf("%s and pfd_phase differ in length", words[0]);
          for (int k = 0; k < values.size() && k < MaxPhasePoints; k++) pfd_charge[key_index - 9][k] = values[k];
        end
        "filter": begin filter_r = values[0]; filter_c1 = values[1]; filter_c2 = values[2]; end
        default: ;
      endcase
      if (error != "") begin
        $fclose(fd);
        return $sformatf("%s:%0d: %s", file, line_number, error);
      end
    end
    $fclose(fd);

    if (line_number == 0) return $sformatf("%s: empty", file);
    if (position != 12) return $sformatf("%s: ends after %s", file, position < 0 ? "no key" : keys[position]);
    foreach (band_seen[k]) if (!band_seen[k]) return $sformatf("%s: band %0d missing", file, k + 1);
    return check(file);
  endfunction

  function automatic string check(string file);
    for (int k = 1; k < OscPoints; k++)
      if (osc_vctrl[k] <= osc_vctrl[k - 1]) return $sformatf("%s: osc_vctrl must ascend", file);
    for (int k = 1; k < pfd_points; k++)
      if (pfd_phase[k] <= pfd_phase[k - 1]) return $sformatf("%s: pfd_phase must ascend", file);
    foreach (osc_frequency[b, k])
      if (osc_frequency[b][k] <= 0.0)
        return $sformatf("%s: band %0d has a frequency that is not positive", file, b + 1);
    if (window_low >= window_high) return $sformatf("%s: window must run from low to high", file);
    if (vdd_nominal <= 0.0) return $sformatf("%s: vdd must be positive", file);
    foreach (TableCodes[t])
      if (icp[TableCodes[t]] <= 0.0)
        return $sformatf("%s: the pump current at code %0d must be positive", file, TableCodes[t]);
    foreach (icp[k]) if (icp[k] < 0.0) return $sformatf("%s: pump current of code %0d is negative", file, k);
    if (filter_r <= 0.0 || filter_c1 <= 0.0 || filter_c2 <= 0.0)
      return $sformatf("%s: filter values must be positive", file);
    foreach (TableCodes[t])
      if (!table_crossing(t, pfd_crossing[t]))
        return $sformatf("%s: the charge table at code %0d never falls through zero", file, TableCodes[t]);
    return "";
  endfunction

  // First downward zero crossing of a table, scanned from its most negative phase error (as model/analysis.py).
  function automatic bit table_crossing(int index, output real crossing);
    crossing = 0.0;
    for (int k = 0; k < pfd_points - 1; k++)
      if (pfd_charge[index][k] > 0.0 && pfd_charge[index][k + 1] <= 0.0) begin
        crossing = pfd_phase[k] + (pfd_phase[k + 1] - pfd_phase[k]) * pfd_charge[index][k]
                   / (pfd_charge[index][k] - pfd_charge[index][k + 1]);
        return 1;
      end
    return 0;
  endfunction

  // LOOK-UPS
  function automatic real interpolate(real x, real x0, real x1, real y0, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Frequency of a band at the nominal supply, held at the table ends outside it.
  function automatic real band_frequency(int band, real vctrl);
    int b;
    if (band < 1) return 0.0;
    b = band > Bands ? Bands - 1 : band - 1;
    if (vctrl <= osc_vctrl[0]) return osc_frequency[b][0];
    if (vctrl >= osc_vctrl[OscPoints - 1]) return osc_frequency[b][OscPoints - 1];
    for (int k = 1; k < OscPoints; k++)
      if (vctrl <= osc_vctrl[k])
        return interpolate(vctrl, osc_vctrl[k - 1], osc_vctrl[k], osc_frequency[b][k - 1], osc_frequency[b][k]);
    return osc_frequency[b][OscPoints - 1];
  endfunction

  function automatic real supply_factor(real vdd);
    return 1.0 + osc_supply_sensitivity * (vdd - vdd_nominal) / vdd_nominal;
  endfunction

  function automatic real pump_current(int code);
    return icp[code & (Codes - 1)];
  endfunction

  // The bias sets its master current from a fraction of vdd, so every pump current and charge follows vdd.
  function automatic real pump_supply_factor(real vdd);
    return vdd / vdd_nominal;
  endfunction

  // Net charge of one reference cycle into vctrl from one measured table, with Icp at that table's code
  // beyond its ends.
  function automatic real table_charge(int index, real phase);
    real current;
    int  last;
    current = icp[TableCodes[index]];
    last = pfd_points - 1;
    if (phase <= pfd_phase[0]) return pfd_charge[index][0] - current * (phase - pfd_phase[0]);
    if (phase >= pfd_phase[last]) return pfd_charge[index][last] - current * (phase - pfd_phase[last]);
    for (int k = 1; k <= last; k++)
      if (phase <= pfd_phase[k])
        return interpolate(phase, pfd_phase[k - 1], pfd_phase[k], pfd_charge[index][k - 1], pfd_charge[index][k]);
    return pfd_charge[index][last];
  endfunction

  // Net charge of one reference cycle at any code. The two tables around the code, each over Icp at its own
  // code and shifted so that their crossings meet at the crossing interpolated in code, are interpolated
  // linearly in code and scaled by Icp at the code (as model/analysis.py does).
  function automatic real detector_charge(int code, real phase);
    int  c;
    int  low;
    int  high;
    real share;
    real crossing;
    c = code & (Codes - 1);
    high = c > TableCodes[1] ? 2 : 1;
    low = high - 1;
    share = real'(c - TableCodes[low]) / real'(TableCodes[high] - TableCodes[low]);
    crossing = (1.0 - share) * pfd_crossing[low] + share * pfd_crossing[high];
    return pump_current(c)
           * ((1.0 - share) * table_charge(low, phase + pfd_crossing[low] - crossing) / icp[TableCodes[low]]
              + share * table_charge(high, phase + pfd_crossing[high] - crossing) / icp[TableCodes[high]]);
  endfunction

endpackage
