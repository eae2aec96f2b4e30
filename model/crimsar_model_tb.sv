// File-driven bench of the crimsar model, one conversion per stimulus line.
module crimsar_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic CLK = 1'b0;
  logic PD;
  real  VIN = 0.0;
  real  VIN_SLOPE = 0.0;
  logic [9:0] DOUT;
  logic DONE;

  crimsar_model model (
    .CLK       (CLK),
    .PD        (PD),
    .VIN       (VIN),
    .VIN_SLOPE (VIN_SLOPE),
    .DOUT      (DOUT),
    .DONE      (DONE)
  );

  // PARAMETER NAMES
  localparam int PARAMETERS = 24;

  function automatic string parameter_name(int index);
    case (index)
      10:      return "offset_v";
      11:      return "comparator_noise_v";
      12:      return "ktc_noise_v";
      13:      return "sample_offset_v";
      14:      return "sample_gain";
      15:      return "aperture_s";
      16:      return "delay_per_v_s";
      17:      return "delay_per_v2_s";
      18:      return "square_per_v";
      19:      return "cube_per_v2";
      20:      return "charge_slope";
      21:      return "charge_bend_lsb";
      22:      return "charge_bend_v";
      23:      return "charge_cube_per_v3";
      default: return $sformatf("weight%0d", 9 - index);
    endcase
  endfunction

  real values [PARAMETERS];
  bit  found [PARAMETERS];

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  function automatic real setting(string name);
    return values[parameter_index(name)];
  endfunction

  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  // Icarus reads x and z as digits under %d, so an integer is checked by its characters.
  function automatic bit integer_text(string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int index = 0; index < text.len(); index++)
      if (!(text[index] >= "0" && text[index] <= "9" || index == 0 && text[index] == "-" && text.len() > 1))
        return 1'b0;
    return 1'b1;
  endfunction

  // PLUSARGS
  string parameters_path;
  string stimulus_path;
  string codes_path;
  int    seed = 1;
  bit    noise_on = 1'b1;
  real   period_ns = 62.5;

  task automatic read_plusargs();
    string text;
    string rest;

    if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "model: no +parameters=PATH");
    if (!$value$plusargs("stimulus=%s", stimulus_path))     $fatal(1, "model: no +stimulus=PATH");
    if (!$value$plusargs("codes=%s", codes_path))           $fatal(1, "model: no +codes=PATH");

    if ($value$plusargs("seed=%s", text)) begin
      if (!integer_text(text)) $fatal(1, "model: +seed=%s is no integer", text);
      seed = text.atoi();
    end

    if ($value$plusargs("noise=%s", text)) begin
      if (text == "0")      noise_on = 1'b0;
      else if (text == "1") noise_on = 1'b1;
      else $fatal(1, "model: +noise=%s is neither 0 nor 1", text);
    end

    if ($value$plusargs("period_ns=%s", text)
        && ($sscanf(text, "%f%s", period_ns, rest) != 1 || !finite(period_ns) || period_ns <= 0.0))
      $fatal(1, "model: +period_ns=%s is no positive number", text);
  endtask

  // PARAMETER FILE
  task automatic read_parameters();
    int    file;
    int    number = 0;
    int    index;
    int    fields;
    string line;
    string name;
    string rest;
    real   value;

    file = $fopen(parameters_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", parameters_path);

    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields > 0) begin                // not a blank line
        if (fields != 2 || !finite(value))
          $fatal(1, "model: %s:%0d: expected a name and a number, got %s", parameters_path, number, line);
        index = parameter_index(name);
        if (index < 0) $fatal(1, "model: %s:%0d: unknown parameter %s", parameters_path, number, name);
        if (found[index]) $fatal(1, "model: %s:%0d: %s given twice", parameters_path, number, name);
        found[index]  = 1'b1;
        values[index] = value;
      end
    end
    $fclose(file);

    for (index = 0; index < PARAMETERS; index++)
      if (!found[index]) $fatal(1, "model: %s: no %s", parameters_path, parameter_name(index));
    if (setting("charge_bend_v") <= 0.0) $fatal(1, "model: %s: charge_bend_v is not positive", parameters_path);
  endtask

  // STIMULUS FILE
  real stimulus_vin [$];
  real stimulus_slope [$];

  task automatic read_stimulus();
    int    file;
    int    number = 0;
    string line;
    string rest;
    real   vin;
    real   slope;

    file = $fopen(stimulus_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", stimulus_path);

    while ($fgets(line, file)) begin
      number++;
      if ($sscanf(line, "%f %f %s", vin, slope, rest) != 2 || !finite(vin) || !finite(slope))
        $fatal(1, "model: %s:%0d: expected vin_v slope_v_per_s, got %s", stimulus_path, number, line);
      stimulus_vin.push_back(vin);
      stimulus_slope.push_back(slope);
    end
    $fclose(file);

    if (stimulus_vin.size() == 0) $fatal(1, "model: %s holds no conversion", stimulus_path);
  endtask

  // FRONTEND SETTINGS
  task automatic configure();
    for (int group = 0; group < 10; group++)
      model.frontend.weight[group] = setting($sformatf("weight%0d", group));
    model.frontend.offset_v           = setting("offset_v");
    model.frontend.comparator_noise_v = setting("comparator_noise_v");
    model.frontend.ktc_noise_v        = setting("ktc_noise_v");
    model.frontend.sample_offset_v    = setting("sample_offset_v");
    model.frontend.sample_gain        = setting("sample_gain");
    model.frontend.aperture_s         = setting("aperture_s");
    model.frontend.delay_per_v_s      = setting("delay_per_v_s");
    model.frontend.delay_per_v2_s     = setting("delay_per_v2_s");
    model.frontend.square_per_v       = setting("square_per_v");
    model.frontend.cube_per_v2        = setting("cube_per_v2");
    model.frontend.charge_slope       = setting("charge_slope");
    model.frontend.charge_bend_lsb    = setting("charge_bend_lsb");
    model.frontend.charge_bend_v      = setting("charge_bend_v");
    model.frontend.charge_cube_per_v3 = setting("charge_cube_per_v3");
    model.frontend.noise_on           = noise_on;
    model.frontend.noise_state        = seed;
  endtask

  // STIMULUS
  // Every rise of SAMPLE applies the next line, and every fall must take exactly that line.
  // Where the wake ends, awake and the counter move at the same edge, and SAMPLE falls and
  // rises again within one time step. The switch closes again at once, so that pulse is not
  // counted as a hold.
  int      applied = 0;
  int      taken = 0;
  logic    sample_previous;
  realtime fall_time = -1.0;

  always @(model.sample) begin
    if (sample_previous === 1'b0 && model.sample === 1'b1) begin
      if (taken == applied && $realtime == fall_time) begin
        taken--;
      end else begin
        if (taken != applied) $fatal(1, "model: line %0d applied but never sampled", applied);
        if (applied < stimulus_vin.size()) begin
          VIN       = stimulus_vin[applied];
          VIN_SLOPE = stimulus_slope[applied];
          applied++;
        end
      end
    end else if (sample_previous === 1'b1 && model.sample === 1'b0) begin
      if (taken != applied - 1) $fatal(1, "model: line %0d sampled twice", applied);
      taken++;
      fall_time = $realtime;
    end
    sample_previous = model.sample;
  end

  // CODES
  // DOUT is read as DONE falls, once its latches have closed.
  int codes_file;
  int written = 0;

  always @(posedge DONE) begin
    @(negedge DONE);
    if (written != taken - 1) $fatal(1, "model: code %0d does not follow sample %0d", written, taken);
    if ($isunknown(DOUT)) $fatal(1, "model: code %0d is unknown (%b)", written, DOUT);
    $fdisplay(codes_file, "%0d", DOUT);
    written++;
    if (written == stimulus_vin.size()) begin
      $fclose(codes_file);
      $display("model conversions = %0d", written);
      $finish;
    end
  end

  // RUN
  // PD is released while CLK is high, so the clock gate takes it at the next fall. Each
  // conversion takes 16 cycles after 2 sync and 16 wake cycles, and a run still going more
  // than two conversions after that has lost its way.
  initial begin
    read_plusargs();
    read_parameters();
    read_stimulus();
    configure();
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model: cannot write %s", codes_path);

    #1 PD = 1'b1;
    fork
      forever #(period_ns / 2.0) CLK = ~CLK;
    join_none
    #(4.25 * period_ns) PD = 1'b0;

    #((stimulus_vin.size() + 4) * 16.0 * period_ns);
    $fatal(1, "model: %0d of %0d codes after %0d conversion times", written, stimulus_vin.size(),
           stimulus_vin.size() + 4);
  end

endmodule
