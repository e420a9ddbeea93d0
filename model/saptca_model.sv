`timescale 1ns/1ps

module saptca_model (
  input  logic rst,
  input  logic xfer,
  input  logic preset,
  input  real  dc,
  output real  vod
);

  localparam real STEP_NS = 0.05;
  localparam real PI = 3.14159265358979;

  // from the block benches at the run's corner, in SI units
  real gain;
  real vex;
  real cf;
  real cs;
  real ccan;
  real cpad;
  real cin;
  real cicm_sense;
  real cicm_drive;
  real c_inp_outn;
  real c_inp_outp;
  real c_inn_outp;
  real c_inn_outn;
  real crossover;
  real tail_current;
  real cload;
  real icm_shift;
  real output_range;

  real cf_eff;
  real beta;
  real tau;
  real slew;

  real settings[string];

  function automatic real lookup(string name);
    if (!settings.exists(name))
      $fatal(1, "saptca_model: parameter %s missing from the +params file", name);
    return settings[name];
  endfunction

  task automatic read_params();
    string path;
    string line;
    string name;
    real value;
    int fd;
    int fields;
    int number;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "saptca_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "saptca_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (fields <= 0 || name == "" || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "saptca_model: %s:%0d is not a name and a number", path, number);
      settings[name] = value;
    end
    $fclose(fd);

    gain = lookup("gain");
    vex = lookup("vex");
    cf = lookup("cf");
    cs = lookup("cs");
    ccan = lookup("ccan");
    cpad = lookup("cpad");
    cin = lookup("cin");
    cicm_sense = lookup("cicm_sense");
    cicm_drive = lookup("cicm_drive");
    c_inp_outn = lookup("c_inp_outn");
    c_inp_outp = lookup("c_inp_outp");
    c_inn_outp = lookup("c_inn_outp");
    c_inn_outn = lookup("c_inn_outn");
    crossover = lookup("crossover");
    tail_current = lookup("tail_current");
    cload = lookup("cload");
    icm_shift = lookup("icm_shift");
    output_range = lookup("output_range");
    if (gain <= 0 || cf <= 0 || crossover <= 0 || tail_current <= 0 || cload <= 0 || output_range <= 0)
      $fatal(1, "saptca_model: gain, cf, crossover, tail_current, cload and output_range must be positive");
  endtask

  // coupling from an input to the output it feeds back from adds to cf, to the other output subtracts
  function automatic real effective_cf();
    return cf + (c_inp_outn + c_inn_outp - c_inp_outp - c_inn_outn) / 2;
  endfunction

  function automatic real feedback_factor();
    return cf_eff / (cf_eff + cs + ccan + cpad + cin + cicm_sense + cicm_drive);
  endfunction

  // the transfer equation
  function automatic real transfer(real imbalance);
    return -imbalance * (vex - icm_shift) / cf_eff / (1 + 1 / (gain * beta));
  endfunction

  function automatic real clip(real value);
    if (value > output_range) return output_range;
    if (value < -output_range) return -output_range;
    return value;
  endfunction

  real target;
  real step;

  initial begin
    read_params();
    cf_eff = effective_cf();
    beta = feedback_factor();
    tau = 1 / (2 * PI * crossover);
    slew = tail_current / (cload + cf_eff * (1 - beta));
    vod = 0;

    forever begin
      #(STEP_NS);
      if (rst || preset) begin
        vod = 0;
      end else if (xfer) begin
        // single pole at the crossover, its step limited by the slew rate
        target = clip(transfer(dc));
        step = (target - vod) * (1 - $exp(-STEP_NS * 1e-9 / tau));
        if (step > slew * STEP_NS * 1e-9) step = slew * STEP_NS * 1e-9;
        if (step < -slew * STEP_NS * 1e-9) step = -slew * STEP_NS * 1e-9;
        vod = clip(vod + step);
      end
    end
  end

endmodule
