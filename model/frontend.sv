`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// frontend.sv  real-number model of the analog front end
// ---------------------------------------------------------------------------

module frontend (
  input  logic [18:0] control,
  output logic        cmp
);

  // ---------------------------------------------------------------------------
  // Corner parameters, SI units
  // ---------------------------------------------------------------------------

  real vdda, vbridge, imbalance, rarm, rlead, ccable;
  real rseg, ctap, ron, cbus;
  real ci [1:4];
  real cx, cint, vcm, tau, slew, iint;
  real vth, hyst, trip_delay, release_delay, vint_low, vint_high;

  localparam int COUNT = 26;

  // in the order of the assignments in load
  string names [COUNT] = '{
    "vdda",  "vbridge", "imbalance", "rarm",       "rlead",         "ccable",
    "rseg",  "ctap",    "ron",       "cbus",
    "ci1",   "ci2",     "ci3",       "ci4",
    "cx",    "cint",    "vcm",       "tau",        "slew",          "iint",
    "vth",   "hyst",    "trip_delay", "release_delay", "vint_low",  "vint_high"
  };

  // static transfer of the drawn core, VG at VINT, in rising VINT
  real transfer_vint [$], transfer_vg [$];

  bit   loaded = 1'b0;
  event wake;

  // Every name must appear once in the file given by +frontend=FILE, as
  // "name value" lines, followed by at least three "transfer VINT VG" lines
  // in rising VINT. Lines starting with # are comments. A missing, repeated
  // or unreadable value is fatal.
  task automatic load(string path);
    int    file, index;
    string line, name, rest;
    real   value, vg;
    bit    seen [COUNT];
    real   given [COUNT];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "frontend: cannot read %s", path);

    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      if ($sscanf(line, "transfer %f %f%s", value, vg, rest) == 2) begin
        if (transfer_vint.size() > 0 && value <= transfer_vint[$])
          $fatal(1, "frontend: %s: transfer VINT does not rise at %g", path, value);
        transfer_vint.push_back(value);
        transfer_vg.push_back(vg);
        continue;
      end
      if ($sscanf(line, "%s %f%s", name, value, rest) != 2)
        $fatal(1, "frontend: %s: unreadable line '%s'", path, line);

      index = -1;
      foreach (names[k])
        if (name == names[k])
          index = k;
      if (index < 0)
        $fatal(1, "frontend: %s: unknown parameter %s", path, name);
      if (seen[index])
        $fatal(1, "frontend: %s: %s given twice", path, name);
      seen[index]  = 1'b1;
      given[index] = value;
    end
    $fclose(file);

    index = 0;
    foreach (seen[k])
      if (!seen[k])
        index++;
    if (index != 0)
      $fatal(1, "frontend: %s: %0d of %0d parameters missing", path, index, COUNT);

    vdda          = given[0];
    vbridge       = given[1];
    imbalance     = given[2];
    rarm          = given[3];
    rlead         = given[4];
    ccable        = given[5];
    rseg          = given[6];
    ctap          = given[7];
    ron           = given[8];
    cbus          = given[9];
    ci[1]         = given[10];
    ci[2]         = given[11];
    ci[3]         = given[12];
    ci[4]         = given[13];
    cx            = given[14];
    cint          = given[15];
    vcm           = given[16];
    tau           = given[17];
    slew          = given[18];
    iint          = given[19];
    vth           = given[20];
    hyst          = given[21];
    trip_delay    = given[22];
    release_delay = given[23];
    vint_low      = given[24];
    vint_high     = given[25];

    if (cint <= 0.0 || cx <= 0.0 || iint <= 0.0 || tau <= 0.0 || slew <= 0.0)
      $fatal(1, "frontend: %s: a capacitance, current or time is not positive", path);
    if (transfer_vint.size() < 3)
      $fatal(1, "frontend: %s: %0d transfer points, at least 3 needed", path, transfer_vint.size());
    if (vth <= transfer_vint[0] || vth >= transfer_vint[$])
      $fatal(1, "frontend: %s: VTH lies outside the transfer", path);
  endtask

  // ---------------------------------------------------------------------------
  // Source nodes
  // ---------------------------------------------------------------------------

  // 0 VSS, 1 SENSEP, 2..8 taps T2..T8, 9 SENSEN, 10 INP, 11 INN
  localparam int NODES = 12;
  localparam int VSS   = 0;
  localparam int INP   = 10;
  localparam int INN   = 11;

  // Each node relaxes to its DC value through its Thevenin resistance, with
  // its own capacitance and whatever is attached to it.
  real node_dc [NODES], node_r [NODES], node_c [NODES];
  real node_v [NODES], node_t [NODES], node_load [NODES];

  task automatic bridge_and_divider();
    real current, top, bottom, vbs;

    current = vbridge / (rarm + 2.0 * rlead);
    top     = vbridge - current * rlead;
    bottom  = current * rlead;
    vbs     = top - bottom;

    node_dc[VSS] = 0.0;
    node_r[VSS]  = 0.0;
    node_c[VSS]  = 0.0;

    // The cable sits outside the tap switches, so their resistance only
    // adds a fast pole with Ci and is left out on the bridge lines. On the
    // divider taps it is in series with the only capacitance that matters.

    // sense lines: a lead to the excitation corner and the cable
    node_dc[1] = top;
    node_r[1]  = 2.0 * rlead;
    node_c[1]  = ccable;
    node_dc[9] = bottom;
    node_r[9]  = 2.0 * rlead;
    node_c[9]  = ccable;

    for (int k = 2; k <= 8; k++) begin
      node_dc[k] = vdda * (9 - k) / 8.0;
      node_r[k]  = rseg * (k - 1) * (9 - k) / 8.0 + ron;
      node_c[k]  = ctap;
    end

    // arm pairs, (1 - x) over (1 + x) from the top
    node_dc[INP] = bottom + vbs * (1.0 + imbalance) / 2.0;
    node_r[INP]  = rlead + rarm * (1.0 - imbalance * imbalance) / 2.0;
    node_c[INP]  = ccable;
    node_dc[INN] = bottom + vbs * (1.0 - imbalance) / 2.0;
    node_r[INN]  = node_r[INP];
    node_c[INN]  = ccable;

    for (int n = 0; n < NODES; n++) begin
      node_v[n]    = node_dc[n];
      node_t[n]    = $realtime;
      node_load[n] = 0.0;
    end
  endtask

  // brings a node's state up to now
  function automatic void advance(int n);
    real dt;

    dt = ($realtime - node_t[n]) * 1.0e-9;
    if (n != VSS && dt > 0.0)
      node_v[n] = node_dc[n] + (node_v[n] - node_dc[n])
                  * $exp(-dt / (node_r[n] * (node_c[n] + node_load[n])));
    node_t[n] = $realtime;
  endfunction

  function automatic real voltage(int n);
    advance(n);
    return node_v[n];
  endfunction

  // charge sharing with a capacitance that arrives at voltage v
  task automatic attach(int n, real c, real v);
    advance(n);
    if (n == VSS)
      return;
    node_v[n]    = (node_v[n] * (node_c[n] + node_load[n]) + c * v) / (node_c[n] + node_load[n] + c);
    node_load[n] = node_load[n] + c;
  endtask

  task automatic detach(int n, real c);
    advance(n);
    if (n != VSS)
      node_load[n] = node_load[n] - c;
  endtask

  // ---------------------------------------------------------------------------
  // Buses and left plates
  // ---------------------------------------------------------------------------

  // -1 is a floating bus or plate. Bus 0 is A, bus 1 is B.
  int  bus_node  [2]   = '{-1, -1};
  real bus_v     [2]   = '{0.0, 0.0};
  int  plate_node [1:4] = '{-1, -1, -1, -1};
  real plate_v    [1:4] = '{0.0, 0.0, 0.0, 0.0};

  function automatic real plate_voltage(int i);
    return (plate_node[i] < 0) ? plate_v[i] : voltage(plate_node[i]);
  endfunction

  task automatic plate_move(int i, int n);
    if (plate_node[i] == n)
      return;
    plate_v[i] = plate_voltage(i);
    if (plate_node[i] >= 0)
      detach(plate_node[i], ci[i]);
    plate_node[i] = n;
    if (n >= 0)
      attach(n, ci[i], plate_v[i]);
  endtask

  task automatic bus_move(int bus, int n);
    if (bus_node[bus] == n)
      return;
    if (bus_node[bus] >= 0) begin
      bus_v[bus] = voltage(bus_node[bus]);
      detach(bus_node[bus], cbus);
    end
    bus_node[bus] = n;
    if (n >= 0)
      attach(n, cbus, bus_v[bus]);
  endtask

  // tap 0 puts INP and INN on the buses, tap j nodes j and j + 1
  task automatic buses_move(logic [8:0] tap);
    int a, b;

    a = -1;
    b = -1;
    if (tap[0]) begin
      a = INP;
      b = INN;
    end
    for (int j = 1; j <= 8; j++)
      if (tap[j]) begin
        a = j;
        b = j + 1;
      end
    bus_move(0, a);
    bus_move(1, b);
  endtask

  // ---------------------------------------------------------------------------
  // Integrator
  // ---------------------------------------------------------------------------

  // Vint is its settled value at t_at, falling at Iint/Cint, less a
  // settling error that the OTA works off by slewing and then exponentially.
  // While parked, the T-switch holds Cint cleared and Iint flows into the
  // OTA, so Vint stays where the park put it.
  real vint_at, t_at, error_at;
  bit  biased = 1'b1;
  bit  parked = 1'b1;

  function automatic real ramp_slope();  // V/ns
    return (biased && !parked) ? iint / cint * 1.0e-9 : 0.0;
  endfunction

  function automatic real settled(real t);
    real v;

    v = vint_at - ramp_slope() * (t - t_at);
    if (v < vint_low)  v = vint_low;
    if (v > vint_high) v = vint_high;
    return v;
  endfunction

  function automatic real settling_error(real t);
    real dt, knee, size;

    dt   = (t - t_at) * 1.0e-9;
    size = (error_at < 0.0) ? -error_at : error_at;
    knee = slew * tau;
    if (size > knee) begin
      if (dt < (size - knee) / slew)
        return error_at * (size - slew * dt) / size;
      return error_at * knee / size * $exp(-(dt - (size - knee) / slew) / tau);
    end
    return error_at * $exp(-dt / tau);
  endfunction

  function automatic real vint_now();
    return settled($realtime) - settling_error($realtime);
  endfunction

  // a charge step on Cint, with the output behind it by the same amount
  task automatic integrator_step(real charge);
    real error;

    error    = settling_error($realtime);
    vint_at  = settled($realtime) + charge / cint;
    error_at = error + charge / cint;
    t_at     = $realtime;
  endtask

  task automatic set_vint(real v);
    vint_at  = v;
    error_at = 0.0;
    t_at     = $realtime;
    -> wake;
  endtask

  // ---------------------------------------------------------------------------
  // Interval
  // ---------------------------------------------------------------------------

  real sampled [1:4];
  real estimate;

  // Static VG at a given VINT, from the transfer of the drawn core, taken
  // relative to its value at VTH. The OTA's offset is the same in every
  // interval, so VCM stands for VG at VTH. Beyond the table VG keeps its
  // end value, and the clip takes over.
  function automatic real transfer_at(real v);
    int k;

    if (v <= transfer_vint[0])
      return transfer_vg[0];
    if (v >= transfer_vint[$])
      return transfer_vg[$];
    k = 1;
    while (transfer_vint[k] < v)
      k++;
    return transfer_vg[k - 1] + (transfer_vg[k] - transfer_vg[k - 1])
           * (v - transfer_vint[k - 1]) / (transfer_vint[k] - transfer_vint[k - 1]);
  endfunction

  function automatic real vg_static(real v);
    return vcm + transfer_at(v) - transfer_at(vth);
  endfunction

  // the part of the settling error that still sits on VG and X
  function automatic real vg_settling();
    return settling_error($realtime) * cint / (cx + cint);
  endfunction

  // S1 opens and S2 closes. X takes VG, which costs Cx VCM from Cint.
  task automatic transfer_start();
    for (int i = 1; i <= 4; i++)
      sampled[i] = plate_voltage(i);
    estimate = cx * vcm;
    integrator_step(estimate);
  endtask

  // UP opens and DOWN closes: each plate moves to its lower node. The
  // integrator is stepped by what the plates will have moved once their
  // nodes settle, and S2 opening books the rest.
  task automatic dump(logic [4:1] sel);
    real charge, upper;
    int  lower;

    charge = 0.0;
    for (int i = 1; i <= 4; i++) begin
      upper = plate_voltage(i);
      lower = sel[i] ? bus_node[1] : VSS;
      plate_move(i, -1);
      plate_move(i, lower);
      if (lower >= 0)
        charge = charge + ci[i] * (upper - node_dc[lower]);
    end
    estimate = estimate + charge;
    integrator_step(charge);
  endtask

  // S2 opens: the packet is what X took from VG since S1 opened. VG
  // follows the Vint that the packet gives, and Vint holds only the
  // estimate so far, so the two are solved together. The loop moves the
  // packet by about C_X/(Cint A) per pass, so four passes are exact.
  task automatic transfer_end();
    real packet, plates, vint_estimate, settling, correction, target, error;

    plates = 0.0;
    for (int i = 1; i <= 4; i++)
      plates = plates + ci[i] * (sampled[i] - plate_voltage(i));
    vint_estimate = vint_now();
    settling      = vg_settling();
    packet        = estimate;
    repeat (4)
      packet = cx * (vg_static(vint_estimate + (packet - estimate) / cint) - settling) + plates;

    correction = (packet - estimate) / cint;
    target     = vint_at - ramp_slope() * ($realtime - t_at) + correction;
    error      = settling_error($realtime);

    // Beyond the OTA's output rail VG is no longer held. X leaves with its
    // share of the charge that Cint could not take, and Vint stays on the
    // rail until Iint has refilled VG.
    if (target > vint_high) begin
      vint_at  = target - (target - vint_high) * cx / (cx + cint);
      error_at = 0.0;
    end else begin
      vint_at  = settled($realtime) + correction;
      error_at = error + correction;
    end
    t_at = $realtime;
  endtask

  // UP closes with the new selection, while S1 holds X
  task automatic select(logic [4:1] sel, logic [8:0] tap);
    buses_move(tap);
    for (int i = 1; i <= 4; i++)
      plate_move(i, sel[i] ? bus_node[0] : VSS);
  endtask

  // ---------------------------------------------------------------------------
  // Control lines
  // ---------------------------------------------------------------------------

  // The lines are read from control itself inside the process. Wires
  // derived from it would update after the process has run.
  logic       released, power_down, s, up_open, dn;
  logic [4:1] sel;
  logic [8:0] tap;

  logic [18:0] previous = '0;

  // Vint as it is now, with the ramp and the settling taken up
  task automatic rebase();
    vint_at  = vint_now();
    error_at = 0.0;
    t_at     = $realtime;
  endtask

  always @(control) begin
    wait (loaded);
    released = control[18];
    {power_down, s, up_open, dn, sel, tap} = control[16:0];

    // the release comes with the first s and is taken before it
    if (released && !previous[18]) begin
      rebase();
      parked = 1'b0;
    end

    if (power_down != previous[16]) begin
      rebase();
      biased = !power_down;
    end

    if (s && !previous[15])
      transfer_start();

    // DOWN opens before the selection moves, and UP closes with it
    if (!dn && previous[13])
      for (int i = 1; i <= 4; i++)
        plate_move(i, -1);

    if (up_open && !previous[14])
      for (int i = 1; i <= 4; i++)
        plate_move(i, -1);

    if (dn && !previous[13])
      dump(sel);

    if (!s && previous[15])
      transfer_end();

    if (!up_open && (previous[14] || sel != previous[12:9] || tap != previous[8:0]))
      select(sel, tap);

    // the park comes with the reset of every other line and is taken last
    if (!released && previous[18]) begin
      set_vint(vcm);
      parked = 1'b1;
    end

    previous = control;
    -> wake;
  end

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------

  // trips as Vint falls through VTH - hyst/2, releases at VTH + hyst/2
  logic tripped = 1'b0;
  real  wait_ns;

  always begin
    wait (loaded);
    if (!biased)
      tripped = 1'b0;
    else if (!tripped && vint_now() <= vth - hyst / 2.0)
      tripped = 1'b1;
    else if (tripped && vint_now() >= vth + hyst / 2.0)
      tripped = 1'b0;

    // the next fall through the threshold, or nothing until the next event
    wait_ns = 1.0e12;
    if (biased && !tripped && ramp_slope() > 0.0)
      wait_ns = (settled($realtime) - (vth - hyst / 2.0)) / ramp_slope() + 0.001;

    // While the output still settles, the threshold is polled every 2 ns
    // rather than solved for.
    if (wait_ns <= 0.001 || (biased && tripped && settling_error($realtime) > 1.0e-6))
      wait_ns = 2.0;

    fork
      #(wait_ns);
      @(wake);
    join_any
    disable fork;
  end

  always @(tripped)
    if (tripped) cmp <= #(trip_delay * 1.0e9) 1'b1;
    else         cmp <= #(release_delay * 1.0e9) 1'b0;

  // ---------------------------------------------------------------------------
  // Start
  // ---------------------------------------------------------------------------

  initial begin
    string path;

    cmp = 1'b0;
    if (!$value$plusargs("frontend=%s", path))
      $fatal(1, "frontend: no +frontend=FILE");
    load(path);
    bridge_and_divider();

    // parked, as the transistor benches start
    vint_at  = vcm;
    error_at = 0.0;
    t_at     = 0.0;
    loaded   = 1'b1;
  end

endmodule
