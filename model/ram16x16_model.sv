// Real-number model of the ram16x16 macro, with read and write timing from block parameters.
`timescale 1ns / 1ps

module ram16x16_model (
  input  logic        CLK,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic [2:0]  PW,
  input  logic [1:0]  AS,
  input  real         VDD
);

  // PIN RULES
  localparam real SETUP = 40.0;     // ns, WE, A, D, PW and AS to the CLK rise
  localparam real SETUP_CE = 100.0; // ns, CE to the CLK rise
  localparam real HOLD = 0.0;       // ns, every input

  // PARAMETERS
  // Read from the file of +params=PATH at time 0, one "name value" per line in SI units.
  localparam int COUNT = 45;
  real vdd_char;  // V, supply of the block simulations
  real temperature;  // K, temperature of the block simulations
  real t_clk_wlen;  // s, CLK fall 50 % to WLEN 50 %
  real t_wlen_wl;  // s, WLEN 50 % to wordline 50 %
  real t_wl_rise;  // s, wordline 50 % to 80 %
  real t_wl_settle;  // s, wordline 80 % to 95 %
  real i_read;  // A, read current of a cell storing 0, WL and BL at VDD
  real v_t_read;  // V, wordline threshold of the read current
  real v_n_read;  // V, subthreshold slope n kT/q of the read current against WL
  real v_early_read;  // V, Early voltage of the read current against the bitline level
  real v_ds_read;  // V, bitline level at which the read current falls to 63 %
  real c_bl;  // F, bitline
  real c_wl_bl;  // F, wordline to bitline through the selected cell
  real i_keep;  // A, keeper with SO low and BL at VDD/2
  real v_ds_keep;  // V, drop across the keeper at which its current is 63 %
  real c_so;  // F, SO node with its load
  real c_bl_so;  // F, bitline to SO through the sense inverter
  real i_sense_p;  // A, sense PMOS with BL and SO at ground
  real v_t_sense_p;  // V, threshold of the sense PMOS, magnitude
  real v_n_sense_p;  // V, subthreshold slope n kT/q of the sense PMOS
  real v_dibl_sense_p;  // V, rise of SO over which the sense PMOS current falls by e
  real i_sense_n;  // A, sense NMOS with BL and SO at VDD
  real v_t_sense_n;  // V, threshold of the sense NMOS
  real v_n_sense_n;  // V, subthreshold slope n kT/q of the sense NMOS
  real t_latch_setup;  // s, SO 50 % ahead of the CLK rise that the output latch needs, negative after it
  real t_clk_q;  // s, CLK rise 50 % to Q
  real t_pw0;  // s, WWLA pulse width of each PW code
  real t_pw1;
  real t_pw2;
  real t_pw3;
  real t_pw4;
  real t_pw5;
  real t_pw6;
  real t_pw7;
  real v_as0_ones;  // V, lowest WWLB of each AS code, column storing all 1s
  real v_as1_ones;
  real v_as2_ones;
  real v_as3_ones;
  real v_as0_zeros;  // V, the same with the other cells storing 0
  real v_as1_zeros;
  real v_as2_zeros;
  real v_as3_zeros;
  real t_write0_min;  // s, shortest WWLA pulse that writes 0
  real v_write1_max;  // V, shallowest WWLB that writes 1
  real t_write1_min;  // s, shortest assist pulse that writes 1

  string NAMES [0:COUNT-1];

  task automatic name_table();
    NAMES[0] = "vdd_char";
    NAMES[1] = "temperature";
    NAMES[2] = "t_clk_wlen";
    NAMES[3] = "t_wlen_wl";
    NAMES[4] = "t_wl_rise";
    NAMES[5] = "t_wl_settle";
    NAMES[6] = "i_read";
    NAMES[7] = "v_t_read";
    NAMES[8] = "v_n_read";
    NAMES[9] = "v_early_read";
    NAMES[10] = "v_ds_read";
    NAMES[11] = "c_bl";
    NAMES[12] = "c_wl_bl";
    NAMES[13] = "i_keep";
    NAMES[14] = "v_ds_keep";
    NAMES[15] = "c_so";
    NAMES[16] = "c_bl_so";
    NAMES[17] = "i_sense_p";
    NAMES[18] = "v_t_sense_p";
    NAMES[19] = "v_n_sense_p";
    NAMES[20] = "v_dibl_sense_p";
    NAMES[21] = "i_sense_n";
    NAMES[22] = "v_t_sense_n";
    NAMES[23] = "v_n_sense_n";
    NAMES[24] = "t_latch_setup";
    NAMES[25] = "t_clk_q";
    NAMES[26] = "t_pw0";
    NAMES[27] = "t_pw1";
    NAMES[28] = "t_pw2";
    NAMES[29] = "t_pw3";
    NAMES[30] = "t_pw4";
    NAMES[31] = "t_pw5";
    NAMES[32] = "t_pw6";
    NAMES[33] = "t_pw7";
    NAMES[34] = "v_as0_ones";
    NAMES[35] = "v_as1_ones";
    NAMES[36] = "v_as2_ones";
    NAMES[37] = "v_as3_ones";
    NAMES[38] = "v_as0_zeros";
    NAMES[39] = "v_as1_zeros";
    NAMES[40] = "v_as2_zeros";
    NAMES[41] = "v_as3_zeros";
    NAMES[42] = "t_write0_min";
    NAMES[43] = "v_write1_max";
    NAMES[44] = "t_write1_min";
  endtask

  real value [0:COUNT-1];

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (NAMES[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(input string name);
    int i;
    i = index_of(name);
    if (i < 0) $fatal(1, "ram16x16_model: no parameter %s", name);
    return value[i];
  endfunction

  task automatic read_parameters();
    string path, line, name, rest;
    bit seen [0:COUNT-1];
    real number;
    int file, count, i, number_of_line;
    name_table();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ram16x16_model: no +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ram16x16_model: cannot open %s", path);
    for (i = 0; i < COUNT; i++) seen[i] = 0;
    number_of_line = 0;
    while ($fgets(line, file) > 0) begin
      number_of_line++;
      name = "";
      count = $sscanf(line, "%s %f %s", name, number, rest);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2)
        $fatal(1, "ram16x16_model: %s line %0d is not \"name value\"", path, number_of_line);
      i = index_of(name);
      if (i < 0) $fatal(1, "ram16x16_model: %s line %0d: unknown parameter %s", path, number_of_line, name);
      value[i] = number;
      seen[i] = 1;
    end
    $fclose(file);
    for (i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "ram16x16_model: %s has no %s", path, NAMES[i]);
  endtask

  task automatic unpack();
    vdd_char = p("vdd_char");
    temperature = p("temperature");
    t_clk_wlen = p("t_clk_wlen");
    t_wlen_wl = p("t_wlen_wl");
    t_wl_rise = p("t_wl_rise");
    t_wl_settle = p("t_wl_settle");
    i_read = p("i_read");
    v_t_read = p("v_t_read");
    v_n_read = p("v_n_read");
    v_early_read = p("v_early_read");
    v_ds_read = p("v_ds_read");
    c_bl = p("c_bl");
    c_wl_bl = p("c_wl_bl");
    i_keep = p("i_keep");
    v_ds_keep = p("v_ds_keep");
    c_so = p("c_so");
    c_bl_so = p("c_bl_so");
    i_sense_p = p("i_sense_p");
    v_t_sense_p = p("v_t_sense_p");
    v_n_sense_p = p("v_n_sense_p");
    v_dibl_sense_p = p("v_dibl_sense_p");
    i_sense_n = p("i_sense_n");
    v_t_sense_n = p("v_t_sense_n");
    v_n_sense_n = p("v_n_sense_n");
    t_latch_setup = p("t_latch_setup");
    t_clk_q = p("t_clk_q");
    t_pw0 = p("t_pw0");
    t_pw1 = p("t_pw1");
    t_pw2 = p("t_pw2");
    t_pw3 = p("t_pw3");
    t_pw4 = p("t_pw4");
    t_pw5 = p("t_pw5");
    t_pw6 = p("t_pw6");
    t_pw7 = p("t_pw7");
    v_as0_ones = p("v_as0_ones");
    v_as1_ones = p("v_as1_ones");
    v_as2_ones = p("v_as2_ones");
    v_as3_ones = p("v_as3_ones");
    v_as0_zeros = p("v_as0_zeros");
    v_as1_zeros = p("v_as1_zeros");
    v_as2_zeros = p("v_as2_zeros");
    v_as3_zeros = p("v_as3_zeros");
    t_write0_min = p("t_write0_min");
    v_write1_max = p("v_write1_max");
    t_write1_min = p("t_write1_min");
  endtask

  // READ PATH
  // Bitline and SO are integrated from the wordline's 50 % point. Device currents follow an
  // EKV interpolation, ln(1 + exp(x))^2, which holds from subthreshold to strong inversion.
  function automatic real ekv(input real overdrive, input real slope);
    real x;
    x = overdrive / (2.0 * slope);
    if (x > 40.0) return x * x;
    return $ln(1.0 + $exp(x)) ** 2;
  endfunction

  function automatic real drive(input real gate, input real threshold, input real slope, input real full);
    return ekv(gate - threshold, slope) / ekv(full - threshold, slope);
  endfunction

  // WL 50 % to SO 50 % in seconds at supply vdd, or a negative number when SO never rises
  function automatic real wl_to_so(input real vdd);
    real dt, time_s, ramp, settle_start, settle, thermal;
    real wl, wl_before, bl, bl_before, so, read_current, keeper, pull_up, pull_down;
    dt = 5e-12;
    // wordline: linear at its 50 % to 80 % slope, then an exponential approach to VDD
    ramp = t_wl_rise / 0.3;  // 0 to 100 % of the linear part
    settle_start = t_wl_rise;
    settle = t_wl_settle / $ln(4.0);
    thermal = 8.617e-5 * temperature;
    time_s = -0.5 * ramp;
    wl = 0.0;
    bl = vdd;
    so = 0.0;
    while (so < 0.5 * vdd) begin
      if (time_s > 2e-6) return -1.0;
      wl_before = wl;
      if (time_s < settle_start) wl = vdd * (0.5 + time_s / ramp);
      else wl = vdd * (1.0 - 0.2 * $exp(-(time_s - settle_start) / settle));

      // bitline: cell against keeper, and the wordline edge coupled in
      bl_before = bl;
      read_current = i_read * drive(wl, v_t_read, v_n_read, vdd) * (1.0 + (bl - vdd) / v_early_read)
                     * (1.0 - $exp(-bl / v_ds_read));
      keeper = i_keep * (1.0 - $exp(-(vdd - bl) / v_ds_keep)) * (1.0 - so / vdd);
      bl = bl + (keeper - read_current) / c_bl * dt + c_wl_bl / c_bl * (wl - wl_before);
      if (bl < 0.0) bl = 0.0;

      // sense inverter into SO, and the bitline edge coupled in
      pull_up = i_sense_p * drive(vdd - bl, v_t_sense_p, v_n_sense_p, vdd) * $exp(-so / v_dibl_sense_p)
                * (1.0 - $exp(-(vdd - so) / thermal));
      pull_down = i_sense_n * drive(bl, v_t_sense_n, v_n_sense_n, vdd) * (1.0 - $exp(-so / thermal));
      so = so + (pull_up - pull_down) / c_so * dt + c_bl_so / c_so * (bl - bl_before);
      time_s = time_s + dt;
    end
    return time_s;
  endfunction

  // WRITE PATH
  function automatic real pulse_width(input logic [2:0] code);
    case (code)
      3'd0: return t_pw0;
      3'd1: return t_pw1;
      3'd2: return t_pw2;
      3'd3: return t_pw3;
      3'd4: return t_pw4;
      3'd5: return t_pw5;
      3'd6: return t_pw6;
      default: return t_pw7;
    endcase
  endfunction

  // lowest WWLB of a column at supply vdd, zeros being the share of its other cells storing 0
  function automatic real assist_depth(input logic [1:0] code, input real zeros, input real vdd);
    real ones_level, zeros_level;
    case (code)
      2'd0: begin ones_level = v_as0_ones; zeros_level = v_as0_zeros; end
      2'd1: begin ones_level = v_as1_ones; zeros_level = v_as1_zeros; end
      2'd2: begin ones_level = v_as2_ones; zeros_level = v_as2_zeros; end
      default: begin ones_level = v_as3_ones; zeros_level = v_as3_zeros; end
    endcase
    // a capacitive divider of the rail
    return (ones_level * (1.0 - zeros) + zeros_level * zeros) * vdd / vdd_char;
  endfunction

  // STATE
  logic [15:0] memory [0:15];
  real t_wl_so;        // s, predicted WL 50 % to SO 50 % at VDD
  real t_clk_so;       // s, predicted CLK fall to SO 50 % at VDD
  real model_vdd;
  bit ready = 0;

  task automatic predict();
    model_vdd = VDD;
    t_wl_so = wl_to_so(VDD);
    t_clk_so = t_clk_wlen + t_wlen_wl + t_wl_so;
  endtask

  // The supply is taken after the other time-0 assignments, then again whenever it moves.
  initial begin
    for (int i = 0; i < 16; i++) memory[i] = 'x;
    Q = 'x;
    read_parameters();
    unpack();
    #0;
    predict();
    ready = 1;
  end

  always @(VDD) if (ready && VDD != model_vdd) predict();

  // INPUT TIMING
  // Each input bit keeps its value before its last change and the times of its last two
  // changes, so that a change exactly at the CLK rise is captured with its old value.
  localparam int PINS = 27;
  wire [PINS-1:0] pins = {CE, WE, A, D, PW, AS};
  logic [PINS-1:0] pins_before = 'x;
  logic [PINS-1:0] pins_seen = 'x;
  realtime changed [0:PINS-1];
  realtime changed_before [0:PINS-1];

  initial for (int i = 0; i < PINS; i++) begin
    changed[i] = -1e9;
    changed_before[i] = -1e9;
  end

  always @(pins) begin
    for (int i = 0; i < PINS; i++)
      if (pins[i] !== pins_seen[i]) begin
        pins_before[i] = pins_seen[i];
        changed_before[i] = changed[i];
        changed[i] = $realtime;
      end
    pins_seen = pins;
  end

  // sampled inputs, X where the setup time was not met
  task automatic sample(output logic [PINS-1:0] taken, output bit violation);
    realtime last;
    real setup;
    violation = 0;
    for (int i = 0; i < PINS; i++) begin
      setup = (i == PINS - 1) ? SETUP_CE : SETUP;  // CE is the top pin
      if (changed[i] == $realtime) begin
        taken[i] = pins_before[i];
        last = changed_before[i];
      end else begin
        taken[i] = pins_seen[i];
        last = changed[i];
      end
      if ($realtime - last < setup && $realtime - last > HOLD) begin
        taken[i] = 1'bx;
        violation = 1;
      end
    end
  endtask

  // CYCLE
  logic first_rise = 1;
  logic awake = 0;           // CE high at the previous rise
  logic access_known;
  logic access;              // an access runs in this cycle's low phase
  logic write_cycle;
  logic [3:0] address;
  logic [15:0] data;
  logic [2:0] pulse_code;
  logic [1:0] assist_code;
  logic read_pending = 0;    // a read whose SO the next rise takes
  logic read_unknown = 0;    // this cycle's read missed its setup
  logic [15:0] read_data;
  realtime read_so;          // ns, predicted SO 50 % of that read
  realtime last_rise = -1e9;
  realtime period = 200.0;

  always @(posedge CLK) begin
    logic [PINS-1:0] taken;
    logic enable;
    bit violation;
    realtime now;
    now = $realtime;
    if (now - last_rise < 1e6) period = now - last_rise;
    last_rise = now;
    sample(taken, violation);
    {enable, write_cycle, address, data, pulse_code, assist_code} = taken;

    // output latch of the read that ends here
    if (read_pending) begin
      logic [15:0] out;
      out = read_data;
      // a stored 0 whose SO rises too late, or never, is not taken
      if (t_wl_so < 0 || read_so > now - t_latch_setup * 1e9)
        for (int bit_index = 0; bit_index < 16; bit_index++)
          if (out[bit_index] !== 1'b1) out[bit_index] = 1'bx;
      Q <= #(t_clk_q * 1e9) out;
      read_pending = 0;
    end

    // the write state is cleared only by CE low at the first rise
    if (first_rise && enable !== 1'b0)
      for (int i = 0; i < 16; i++) memory[i] = 'x;
    first_rise = 0;

    access = awake & enable;
    access_known = (access === 1'b0) || (access === 1'b1);
    awake = enable;

    // An access that may or may not run, or whose write enable is unknown, may write its word
    // and may read: Q is unknown from the rise that would end its read, and the read that ends
    // at this rise keeps its data. A known read whose inputs missed their setup reads unknown.
    read_unknown = 0;
    if (!access_known) begin
      if (write_cycle !== 1'b0) corrupt(address);
      unknown_read();
      access = 0;
    end else if (access && write_cycle !== 1'b0 && write_cycle !== 1'b1) begin
      corrupt(address);
      unknown_read();
      access = 0;
    end else if (access && violation) begin
      read_unknown = 1;
    end
  end

  task automatic unknown_read();
    read_data = 'x;
    read_so = $realtime;
    read_pending = 1;
  endtask

  task automatic corrupt(input logic [3:0] word);
    if ($isunknown(word)) for (int i = 0; i < 16; i++) memory[i] = 'x;
    else memory[word] = 'x;
  endtask

  // access phase
  always @(negedge CLK) if (access === 1'b1) begin
    if (write_cycle) write_word();
    else begin
      read_data = (read_unknown || $isunknown(address)) ? 16'hxxxx : memory[address];
      read_so = $realtime + t_clk_so * 1e9;
      read_pending = 1;
    end
    access = 0;
  end

  // One bit writes when its pulse and, for a 1, its assist depth pass the thresholds. A bit
  // that fails keeps its old value.
  task automatic write_word();
    real pulse, window, zeros, depth;
    logic [15:0] word;
    if ($isunknown(address)) begin
      corrupt(address);
      return;
    end
    // WLEN cuts the pulse at the end of the access phase
    window = (last_rise + period - $realtime) * 1e-9 - t_clk_wlen - t_wlen_wl;
    word = memory[address];
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if ($isunknown(pulse_code) || $isunknown(assist_code) || $isunknown(data[bit_index])) begin
        word[bit_index] = 1'bx;
        continue;
      end
      pulse = pulse_width(pulse_code);
      if (pulse > window) pulse = window;
      if (data[bit_index] == 1'b0) begin
        if (pulse >= t_write0_min) word[bit_index] = 1'b0;
      end else begin
        zeros = 0.0;
        for (int row = 0; row < 16; row++)
          if (row != address)
            zeros += (memory[row][bit_index] === 1'b0) ? 1.0 : (memory[row][bit_index] === 1'b1) ? 0.0 : 0.5;
        depth = assist_depth(assist_code, zeros / 15.0, model_vdd);
        if (depth <= v_write1_max && pulse >= t_write1_min) word[bit_index] = 1'b1;
      end
    end
    memory[address] = word;
  endtask

endmodule
