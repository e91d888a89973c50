// Parameters of the real-number loop model and their file reader.

package moodsm_model_pkg;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int UNITS = 7;
  localparam int STEPS = 16;              // RK4 steps in each segment of a period
  localparam real PI = 3.14159265358979323846;

  typedef struct {
    // RUN
    real fclk;
    int  cycles;
    longint unsigned seed;
    bit  rotate;
    real dac_delay;

    // INPUT
    real vfs;
    real u_dc;
    real u_amp;
    real u_freq;
    real noise_vrms;
    real band;

    // INT1
    real rin;
    real c1;
    real ru1[UNITS];
    real isi1[UNITS];                     // charge each DAC1 unit's edge adds, either way, C
    real a1;
    real gbw1;
    real vos1;
    real swing1;

    // INT2
    real r2;
    real c2;
    real rz;
    real ru2[UNITS];
    real isi2;                            // the same for a DAC2 unit, C
    real a2;
    real gbw2;
    real vos2;
    real swing2;

    // QUANTIZER
    real thr[UNITS];
  } params_t;

  // NAMES
  function automatic void required(ref string names[$]);
    names = '{"fclk", "cycles", "seed", "rotate", "vfs", "u_dc", "u_amp", "u_freq", "noise_vrms",
              "band", "dac_delay", "rin", "c1", "a1", "gbw1", "vos1", "swing1", "r2", "c2", "rz",
              "isi2", "a2", "gbw2", "vos2", "swing2"};
    for (int k = 0; k < UNITS; k++) names.push_back($sformatf("ru1_%0d", k));
    for (int k = 0; k < UNITS; k++) names.push_back($sformatf("isi1_%0d", k));
    for (int k = 0; k < UNITS; k++) names.push_back($sformatf("ru2_%0d", k));
    for (int k = 0; k < UNITS; k++) names.push_back($sformatf("thr_%0d", k));
  endfunction

  // NUMBER SYNTAX
  // The string is checked by hand because $sscanf("%f") takes any leading number and
  // ignores what follows it.
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-"))
      position++;
    while (position < text.len() && text.getc(position) inside {["0":"9"]}) begin
      position++;
      digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && text.getc(position) inside {["0":"9"]}) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text.getc(position) == "e" || text.getc(position) == "E")) begin
      position++;
      if (position < text.len() && (text.getc(position) == "+" || text.getc(position) == "-"))
        position++;
      digits = 0;
      while (position < text.len() && text.getc(position) inside {["0":"9"]}) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // LINE SPLITTING
  // Returns the whitespace-separated words of a line, up to the first '#'.
  function automatic void split(string line, ref string words[$]);
    int start = -1;
    int stop = line.len();
    words.delete();
    for (int i = 0; i < line.len(); i++)
      if (line.getc(i) == "#") begin
        stop = i;
        break;
      end
    for (int i = 0; i <= stop; i++) begin
      if (i == stop || is_space(line.getc(i))) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // CHECKS
  function automatic string whole(string name, real value, real low, real high);
    if (value != $floor(value) || value < low || value > high)
      return $sformatf("%s must be a whole number from %0.0f to %0.0f, not %g", name, low, high, value);
    return "";
  endfunction

  function automatic string positive(string name, real value);
    if (!(value > 0.0)) return $sformatf("%s must be positive, not %g", name, value);
    return "";
  endfunction

  function automatic string check(params_t p);
    string error;
    real half = 0.5 / p.fclk;
    if (!(p.fclk > 0.0)) return positive("fclk", p.fclk);
    foreach (p.ru1[k]) begin
      error = positive($sformatf("ru1_%0d", k), p.ru1[k]);
      if (error != "") return error;
      error = positive($sformatf("ru2_%0d", k), p.ru2[k]);
      if (error != "") return error;
    end
    error = {positive("vfs", p.vfs), positive("band", p.band), positive("rin", p.rin),
             positive("c1", p.c1), positive("a1", p.a1), positive("gbw1", p.gbw1),
             positive("swing1", p.swing1), positive("r2", p.r2), positive("c2", p.c2),
             positive("rz", p.rz), positive("a2", p.a2), positive("gbw2", p.gbw2),
             positive("swing2", p.swing2)};
    if (error != "") return error;
    if (p.noise_vrms < 0.0) return "noise_vrms must not be negative";
    if (p.u_freq < 0.0) return "u_freq must not be negative";
    if (p.dac_delay < 0.0 || p.dac_delay >= half)
      return $sformatf("dac_delay must lie from 0 to under half a period (%g s)", half);

    // RK4 turns unstable at h |s| = 2.8, so a fast op-amp pole needs more steps
    if (2.0 * PI * (p.gbw1 > p.gbw2 ? p.gbw1 : p.gbw2) * (half + p.dac_delay) / STEPS > 2.5)
      return $sformatf("gbw1 or gbw2 is too high for %0d RK4 steps a segment", STEPS);
    return "";
  endfunction

  // READER
  // Every name is required exactly once. Returns an empty string or the first error.
  function automatic string load(string path, output params_t p);
    string names[$];
    bit wanted[string];
    real value[string];
    string words[$];
    string line;
    string error;
    int fd;
    int number = 0;

    required(names);
    foreach (names[i]) wanted[names[i]] = 1'b1;

    fd = $fopen(path, "r");
    if (fd == 0) return $sformatf("can't open the parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) error = "expected 'name value'";
      else if (!wanted.exists(words[0])) error = $sformatf("unknown name %s", words[0]);
      else if (value.exists(words[0])) error = $sformatf("%s is given twice", words[0]);
      else if (!is_number(words[1])) error = $sformatf("%s is not a number", words[1]);
      else value[words[0]] = words[1].atoreal();
      if (error == "" && value[words[0]] - value[words[0]] != 0.0)
        error = $sformatf("%s is not finite", words[0]);
      if (error != "") begin
        $fclose(fd);
        return $sformatf("%s:%0d: %s", path, number, error);
      end
    end
    $fclose(fd);

    foreach (names[i])
      if (!value.exists(names[i])) error = {error, " ", names[i]};
    if (error != "") return $sformatf("%s: missing%s", path, error);

    error = {whole("cycles", value["cycles"], 1.0, 2.0 ** 31 - 1.0),
             whole("seed", value["seed"], 0.0, 2.0 ** 31 - 1.0),
             whole("rotate", value["rotate"], 0.0, 1.0)};
    if (error != "") return $sformatf("%s: %s", path, error);

    p.fclk       = value["fclk"];
    p.cycles     = $rtoi(value["cycles"]);
    p.seed       = 64'($rtoi(value["seed"]));
    p.rotate     = value["rotate"] != 0.0;
    p.dac_delay  = value["dac_delay"];
    p.vfs        = value["vfs"];
    p.u_dc       = value["u_dc"];
    p.u_amp      = value["u_amp"];
    p.u_freq     = value["u_freq"];
    p.noise_vrms = value["noise_vrms"];
    p.band       = value["band"];
    p.rin        = value["rin"];
    p.c1         = value["c1"];
    p.a1         = value["a1"];
    p.gbw1       = value["gbw1"];
    p.vos1       = value["vos1"];
    p.swing1     = value["swing1"];
    p.r2         = value["r2"];
    p.c2         = value["c2"];
    p.rz         = value["rz"];
    p.isi2       = value["isi2"];
    p.a2         = value["a2"];
    p.gbw2       = value["gbw2"];
    p.vos2       = value["vos2"];
    p.swing2     = value["swing2"];
    for (int k = 0; k < UNITS; k++) begin
      p.ru1[k] = value[$sformatf("ru1_%0d", k)];
      p.isi1[k] = value[$sformatf("isi1_%0d", k)];
      p.ru2[k] = value[$sformatf("ru2_%0d", k)];
      p.thr[k] = value[$sformatf("thr_%0d", k)];
    end

    error = check(p);
    if (error != "") return $sformatf("%s: %s", path, error);
    return "";
  endfunction

endpackage
