// Real-number model of the GUNDAR macro. The wake-up sequencer is the RTL itself, and the rails,
// the array and the read path are written as equations of block figures, which a parameter file
// of one corner gives (+params=PATH, times in ns, currents in uA, voltages in V). A read is correct
// when the bitline split is ready before SAE, and every access needs both internal rails up.
`timescale 1ns / 1ps
`default_nettype none

module gundar_model (
  // Icarus 13 takes real ports cleanly, so the supplies are real voltages against VSS.
  input  real        VDD,
  input  real        VRET,
  input  real        VSS,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       WAKE,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  output logic       READY
);

  // parameter file
  localparam int KEYS = 19;

  string key_names [KEYS];

  initial key_names = '{
    "vdd", "vret", "v_retain_min",
    "t_clk_rdstart_ns", "t_rdstart_clcr_ns", "t_clcr_rwl_ns", "t_rwl_split_ns",
    "t_rdstart_sae_ns", "t_sae_q_ns", "t_vddp_ramp_ns", "t_vdda_ramp_ns",
    "i_sleep_array_ua", "i_sleep_clcr_ua", "i_sleep_power_ua", "i_sleep_seq_ua",
    "i_sleep_vdd_other_ua", "i_idle_array_ua", "i_idle_periphery_ua", "i_idle_seq_ua"
  };

  real key_values [KEYS];
  bit  key_seen [KEYS];
  bit  loaded = 1'b0;

  real vdd, vret, v_retain_min;
  real t_clk_rdstart_ns, t_rdstart_clcr_ns, t_clcr_rwl_ns, t_rwl_split_ns;
  real t_rdstart_sae_ns, t_sae_q_ns, t_vddp_ramp_ns, t_vdda_ramp_ns;
  real i_sleep_array_ua, i_sleep_clcr_ua, i_sleep_power_ua, i_sleep_seq_ua, i_sleep_vdd_other_ua;
  real i_idle_array_ua, i_idle_periphery_ua, i_idle_seq_ua;

  function automatic bit space(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  // a line of white space, or one whose first other character is #
  function automatic bit skipped(input string line);
    byte character;
    for (int index = 0; index < line.len(); index++) begin
      character = line[index];
      if (!space(character)) return character == "#";
    end
    return 1'b1;
  endfunction

  task automatic read_parameters;
    string path, line, key, rest;
    real   value;
    int    file, fields, number, found;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "gundar_model: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "gundar_model: cannot open the parameter file %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if (skipped(line)) continue;

      // A third field catches trailing text such as "7.5ns" or "1 2".
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (fields != 2) $fatal(1, "gundar_model: %s line %0d is not a key and a number: %s", path, number, line);

      found = -1;
      for (int index = 0; index < KEYS; index++)
        if (key == key_names[index]) found = index;
      if (found < 0) $fatal(1, "gundar_model: %s line %0d has an unknown key %s", path, number, key);
      if (key_seen[found]) $fatal(1, "gundar_model: %s line %0d repeats the key %s", path, number, key);
      if (value < 0.0 || value != value)
        $fatal(1, "gundar_model: %s line %0d gives %s a negative or undefined value", path, number, key);
      key_seen[found]   = 1'b1;
      key_values[found] = value;
    end
    $fclose(file);

    for (int index = 0; index < KEYS; index++)
      if (!key_seen[index]) $fatal(1, "gundar_model: %s has no key %s", path, key_names[index]);

    vdd                  = key_values[0];
    vret                 = key_values[1];
    v_retain_min         = key_values[2];
    t_clk_rdstart_ns     = key_values[3];
    t_rdstart_clcr_ns    = key_values[4];
    t_clcr_rwl_ns        = key_values[5];
    t_rwl_split_ns       = key_values[6];
    t_rdstart_sae_ns     = key_values[7];
    t_sae_q_ns           = key_values[8];
    t_vddp_ramp_ns       = key_values[9];
    t_vdda_ramp_ns       = key_values[10];
    i_sleep_array_ua     = key_values[11];
    i_sleep_clcr_ua      = key_values[12];
    i_sleep_power_ua     = key_values[13];
    i_sleep_seq_ua       = key_values[14];
    i_sleep_vdd_other_ua = key_values[15];
    i_idle_array_ua      = key_values[16];
    i_idle_periphery_ua  = key_values[17];
    i_idle_seq_ua        = key_values[18];
    if (vdd == 0.0) $fatal(1, "gundar_model: %s gives vdd as 0", path);
  endtask

  // read path
  real t_sae_ns, t_split_ns, t_access_ns;
  bit  split_before_sae;

  initial begin
    read_parameters();
    t_sae_ns         = t_clk_rdstart_ns + t_rdstart_sae_ns;
    t_split_ns       = t_clk_rdstart_ns + t_rdstart_clcr_ns + t_clcr_rwl_ns + t_rwl_split_ns;
    t_access_ns      = t_sae_ns + t_sae_q_ns;
    split_before_sae = t_split_ns <= t_sae_ns;
    loaded           = 1'b1;
  end

  // sequencer
  logic HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD;

  gundar_seq sequencer (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .WAKE     (WAKE),
    .HDR_EN1  (HDR_EN1),
    .HDR_EN2  (HDR_EN2),
    .RSEL     (RSEL),
    .CLAMP    (CLAMP),
    .PRE_HOLD (PRE_HOLD),
    .READY    (READY)
  );

  // supplies
  real supply, retention;

  always @* supply = VDD - VSS;
  always @* retention = VRET - VSS;

  // The figures hold at the corner's supply only, so an access at another VDD gives X.
  function automatic bit supply_at_corner();
    return supply >= 0.98 * vdd && supply <= 1.02 * vdd;
  endfunction

  // rails
  // Each rail ramps in equal steps, and a ramp is dropped when its enable changes again.
  localparam int RAMP_STEPS = 20;

  logic    header_on;
  real     vddp_share = 0.0;
  real     vdda_share = 0.0;
  realtime vddp_ready_at, vdda_ready_at;
  int      vddp_ramp = 0;
  int      vdda_ramp = 0;
  real     VDDP, VDDA;

  assign header_on = HDR_EN1 | HDR_EN2;

  task automatic ramp_vddp(input int ramp);
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(t_vddp_ramp_ns / RAMP_STEPS);
      if (ramp != vddp_ramp) return;
      vddp_share = real'(step) / RAMP_STEPS;
    end
  endtask

  task automatic ramp_vdda(input int ramp);
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(t_vdda_ramp_ns / RAMP_STEPS);
      if (ramp != vdda_ramp) return;
      vdda_share = real'(step) / RAMP_STEPS;
    end
  endtask

  always @(header_on) begin
    vddp_ramp++;
    vddp_share = 0.0;
    if (header_on === 1'b1) begin
      vddp_ready_at = $realtime + t_vddp_ramp_ns;
      fork ramp_vddp(vddp_ramp); join_none
    end
  end

  // VDDA moves from VRET to VDD within t_vdda_ramp_ns of RSEL and drops back at once, as the
  // break-before-make select leaves it floating for a few ns only.
  always @(RSEL) begin
    vdda_ramp++;
    vdda_share = 0.0;
    if (RSEL === 1'b1) begin
      vdda_ready_at = $realtime + t_vdda_ramp_ns;
      fork ramp_vdda(vdda_ramp); join_none
    end
  end

  always @* VDDP = vddp_share * supply;
  always @* VDDA = (RSEL === 1'b1 || RSEL === 1'b0) ? retention + vdda_share * (supply - retention) : 0.0;

  function automatic bit rails_ready();
    return header_on === 1'b1 && RSEL === 1'b1 && $realtime >= vddp_ready_at && $realtime >= vdda_ready_at
           && supply_at_corner();
  endfunction

  // array
  logic [3:0] memory [64];

  // The cells keep their data down to v_retain_min, so a VDDA below it (VRET or VDD removed
  // under the array, or an unknown rail select) loses every word. The 1 uV margin keeps a rail
  // set exactly to v_retain_min from failing on rounding.
  always @(VDDA or loaded) begin
    if (loaded && VDDA < v_retain_min - 1e-6)
      for (int word = 0; word < 64; word++) memory[word] = 4'bxxxx;
  end

  // output latches and isolation
  // A read's word reaches the latch t_access_ns after its edge, tagged with the read's number,
  // so that a later read or a CLAMP edge in between drops it.
  logic [3:0]  latched = 4'b0000;
  int          read_count = 0;
  logic [35:0] sensed;

  always @(sensed)
    if (sensed[35:4] == 32'(read_count) && CLAMP === 1'b0) latched = sensed[3:0];

  always @(CLAMP) begin
    read_count++;
    if (CLAMP === 1'b1) latched = 4'b0000;
    else if (CLAMP !== 1'b0) latched = 4'bxxxx;
  end

  assign Q = latched & {4{!CLAMP}};

  // accesses
  // An access is taken at a rising edge with CE and READY high and precharge not held, as in the
  // control block. An unknown enable or address is taken as the worst it could be.
  logic taken;
  logic [3:0] word;

  always @(posedge CLK) begin
    taken = CE & READY & !PRE_HOLD;
    if (taken === 1'b1 && WE === 1'b1) begin
      if ($isunknown(A)) begin
        for (int index = 0; index < 64; index++) memory[index] = 4'bxxxx;
      end else begin
        memory[A] = rails_ready() ? D : 4'bxxxx;
      end
    end else if (taken === 1'b1 && WE === 1'b0) begin
      read_count++;
      word = $isunknown(A) ? 4'bxxxx : memory[A];
      if (rails_ready() && split_before_sae && !$isunknown(word)) begin
        sensed <= #(t_access_ns) {32'(read_count), word};
      end else begin
        latched = 4'bxxxx;
      end
    end else if (taken !== 1'b0) begin
      read_count++;
      latched = 4'bxxxx;
      if ($isunknown(A)) begin
        for (int index = 0; index < 64; index++) memory[index] = 4'bxxxx;
      end else begin
        memory[A] = 4'bxxxx;
      end
    end
  end

  // leakage
  // Block currents of the corner, on the rail that feeds each block in the present state: the
  // periphery and the sequencer by the headers, the array by the rail select.
  real i_vdd_ua, i_vret_ua;

  function automatic real undefined();
    return $bitstoreal(64'h7ff8000000000000);
  endfunction

  always @(header_on or RSEL or loaded) begin
    if (!loaded || $isunknown({header_on, RSEL})) begin
      i_vdd_ua  = undefined();
      i_vret_ua = undefined();
    end else begin
      i_vdd_ua  = (header_on ? i_idle_periphery_ua + i_idle_seq_ua : i_sleep_power_ua + i_sleep_seq_ua)
                + (RSEL ? i_idle_array_ua : i_sleep_vdd_other_ua);
      i_vret_ua = RSEL ? 0.0 : i_sleep_array_ua + i_sleep_clcr_ua;
    end
  end

endmodule

`default_nettype wire
