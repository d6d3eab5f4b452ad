// Analog front end of hazeldcasar in real numbers, for simulation only.

// Top plates after the sampling instant, per side (x = P or N):
//   TSHx = VCM + a_sh / 16 * sum_i w_sh_x_i (Vb_i - Vs_i) + leak_x + ktc_sh_x
//   TMx  = VCM + a_m / 256 * sum_j w_m_x_j (Vm_j - Vms_j) + residue_x + ktc_m_x
// w are unit counts with the array's mismatch draw (16 and 256 at nominal), and Vs, Vms the bottoms at
// the sampling instant. The comparator decides D = 1 when
//   (TSHP + k_n TMP + offset + noise) < (TSHN + k_n TMN)
// k_n is the pair B to pair A weight at decision n. D1..D5 use k_d6, since the Main plates sit at VCM.
// Noise draws use one fixed seed.

`timescale 1ns / 1ps

module sar_afe_model #(
    parameter real VREFP    = 0.9,
    parameter real VCM      = 0.45,
    parameter real VREFN    = 0.0,
    parameter real T_DECIDE = 2.0
) (
    input  real        vip,
    input  real        vin,
    input  logic       smpt,
    input  logic       smp,
    input  logic       clkc,
    input  logic [7:0] shp_up,
    input  logic [7:0] shp_mid,
    input  logic [7:0] shp_dn,
    input  logic [7:0] shn_up,
    input  logic [7:0] shn_mid,
    input  logic [7:0] shn_dn,
    input  logic [2:0] mp_in,
    input  logic       mp_mid,
    input  logic [2:0] mn_in,
    input  logic       mn_mid,
    output logic       cmp
);

  localparam real CSH = 16.0, CM = 256.0;
  localparam real KB = 1.380649e-23;
  localparam real GRID = 0.1125;             // V, step of the tau and leakage tables
  localparam int  NT = 9;                    // table points, 0 .. 0.9 V
  localparam int  NP = 56;                   // names in the parameter file

  // PARAMETERS
  real a_sh, a_m;
  real w_shp[8], w_shn[8], w_mp[4], w_mn[4];
  real k_d[6:10];
  real offset_mv, noise_mv;
  real temp_k, c_sh_ff, c_m_ff;
  real tau_ns[NT], leak_na[NT];
  real main_residue;
  integer seed;

  // STATE
  real vbp[8], vbn[8], vsp[8], vsn[8];      // S/H bottoms now and at the sampling instant
  real vmp[4], vmn[4], vmsp[4], vmsn[4];    // Main bottoms now and at the sampling instant
  real leak_p, leak_n;                      // leakage moves of the S/H plates
  real ktc_shp, ktc_shn, ktc_mp, ktc_mn;    // kT/C draws of this sample
  real res_p, res_n;                        // Main plate residues of this sample
  real exc_p, exc_n;                        // Main plate excursions at the end of the last conversion
  real t_leak;                              // time of the last leakage step
  integer decision;                         // 1..10 within a conversion
  integer hazards;

  // input history for the sampler delay
  localparam int NH = 64;
  real hist_t[NH], hist_p[NH], hist_n[NH];
  integer hist_last;

  // PARAMETER FILE
  // One "name value" a line, named by +afe_params=FILE and read at time 0. A missing file or a
  // missing, unknown or repeated name stops the run.
  string names[NP];
  bit seen[NP];

  task automatic name_params;
    names[0] = "a_sh";       names[1] = "a_m";          names[2] = "offset_mv";  names[3] = "noise_mv";
    names[4] = "temp_k";     names[5] = "c_sh_ff";      names[6] = "c_m_ff";     names[7] = "main_residue";
    names[8] = "seed";
    for (int n = 6; n <= 10; n++) names[3 + n] = $sformatf("k_d%0d", n);
    for (int i = 0; i < 8; i++) begin
      names[14 + i] = $sformatf("w_shp_%0d", i);
      names[22 + i] = $sformatf("w_shn_%0d", i);
    end
    for (int j = 0; j < 4; j++) begin
      names[30 + j] = $sformatf("w_mp_%0d", j);
      names[34 + j] = $sformatf("w_mn_%0d", j);
    end
    for (int t = 0; t < NT; t++) begin
      names[38 + t] = $sformatf("tau_ns_%0d", t);
      names[47 + t] = $sformatf("leak_na_%0d", t);
    end
  endtask

  task automatic set_par(input string name, input real value);
    int idx;
    idx = -1;
    for (int n = 0; n < NP; n++) if (names[n] == name) idx = n;
    if (idx < 0) $fatal(1, "sar_afe_model: unknown parameter %s", name);
    if (seen[idx]) $fatal(1, "sar_afe_model: parameter %s given twice", name);
    seen[idx] = 1'b1;
    if (idx == 0) a_sh = value;
    else if (idx == 1) a_m = value;
    else if (idx == 2) offset_mv = value;
    else if (idx == 3) noise_mv = value;
    else if (idx == 4) temp_k = value;
    else if (idx == 5) c_sh_ff = value;
    else if (idx == 6) c_m_ff = value;
    else if (idx == 7) main_residue = value;
    else if (idx == 8) seed = $rtoi(value);
    else if (idx < 14) k_d[idx - 3] = value;
    else if (idx < 22) w_shp[idx - 14] = value;
    else if (idx < 30) w_shn[idx - 22] = value;
    else if (idx < 34) w_mp[idx - 30] = value;
    else if (idx < 38) w_mn[idx - 34] = value;
    else if (idx < 47) tau_ns[idx - 38] = value;
    else leak_na[idx - 47] = value;
  endtask

  task automatic read_params;
    string path, name;
    integer fd, n;
    real value;
    name_params;
    if (!$value$plusargs("afe_params=%s", path)) $fatal(1, "sar_afe_model: no +afe_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sar_afe_model: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n == 2) set_par(name, value);
      else if (n > 0 || !$feof(fd)) $fatal(1, "sar_afe_model: unparsed line in %s", path);
    end
    $fclose(fd);
    for (int i = 0; i < NP; i++)
      if (!seen[i]) $fatal(1, "sar_afe_model: parameter %s missing from %s", names[i], path);
  endtask

  // TABLES AND DRAWS
  // which = 0: tau_ns, 1: leak_na
  function automatic real lookup(input int which, input real v);
    real x, y0, y1;
    int i;
    x = v / GRID;
    if (x < 0.0) x = 0.0;
    if (x > NT - 1) x = NT - 1;
    i = $rtoi($floor(x));
    if (i > NT - 2) i = NT - 2;
    y0 = which ? leak_na[i] : tau_ns[i];
    y1 = which ? leak_na[i + 1] : tau_ns[i + 1];
    return y0 + (x - i) * (y1 - y0);
  endfunction

  function automatic real gauss(input real sigma);
    real u1, u2;
    if (sigma == 0.0) return 0.0;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // input at time t, linear between recorded changes and the oldest value before them
  function automatic real delayed(input int side, input real t);
    int k, kp;
    real a, b;
    k = hist_last;
    for (int n = 0; n < NH - 1; n++) begin
      kp = (k + NH - 1) % NH;
      if (hist_t[k] <= t || hist_t[kp] < 0.0) break;
      k = kp;
    end
    if (hist_t[k] <= t) begin
      a = side ? hist_n[k] : hist_p[k];
      if (k == hist_last) return a;
      kp = (k + 1) % NH;
      b = side ? hist_n[kp] : hist_p[kp];
      return a + (b - a) * (t - hist_t[k]) / (hist_t[kp] - hist_t[k]);
    end
    return side ? hist_n[k] : hist_p[k];
  endfunction

  initial begin
    read_params;
    for (int i = 0; i < 8; i++) begin
      vbp[i] = VCM; vbn[i] = VCM; vsp[i] = VCM; vsn[i] = VCM;
    end
    for (int j = 0; j < 4; j++) begin
      vmp[j] = VREFN; vmn[j] = VREFN; vmsp[j] = VREFN; vmsn[j] = VREFN;
    end
    for (int h = 0; h < NH; h++) begin hist_t[h] = -1.0; hist_p[h] = VCM; hist_n[h] = VCM; end
    hist_last = 0;
    hist_t[0] = 0.0;
    leak_p = 0.0; leak_n = 0.0; ktc_shp = 0.0; ktc_shn = 0.0; ktc_mp = 0.0; ktc_mn = 0.0;
    res_p = 0.0; res_n = 0.0; exc_p = 0.0; exc_n = 0.0; t_leak = 0.0;
    decision = 0;
    hazards = 0;
    cmp = 1'b0;
  end

  // INPUT HISTORY
  always @(vip, vin) begin
    if ($realtime > hist_t[hist_last]) hist_last = (hist_last + 1) % NH;
    hist_t[hist_last] = $realtime;
    hist_p[hist_last] = vip;
    hist_n[hist_last] = vin;
  end

  // BOTTOM PLATES
  function automatic real bottom(input logic s, up, mid, dn, input real vinput, vold);
    if (s === 1'b1)        return vinput;
    else if (up === 1'b1)  return VREFP;
    else if (mid === 1'b1) return VCM;
    else if (dn === 1'b1)  return VREFN;
    else                   return vold;          // floating: keeps its charge
  endfunction

  always @(vip, vin, smpt, smp, shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn,
           mp_in, mp_mid, mn_in, mn_mid) begin
    for (int i = 0; i < 8; i++) begin
      if ((shp_up[i] + shp_mid[i] + shp_dn[i] > 1) || (shn_up[i] + shn_mid[i] + shn_dn[i] > 1)) begin
        hazards = hazards + 1;
        $display("%t HAZARD: two drivers on S/H cap %0d", $time, i);
      end
      if (smp === 1'b1 && (shp_up[i] | shp_mid[i] | shp_dn[i] | shn_up[i] | shn_mid[i] | shn_dn[i])
          === 1'b1) begin
        hazards = hazards + 1;
        $display("%t HAZARD: S/H driver %0d on while the sampler is on", $time, i);
      end
      vbp[i] = bottom(smp, shp_up[i], shp_mid[i], shp_dn[i], vip, vbp[i]);
      vbn[i] = bottom(smp, shn_up[i], shn_mid[i], shn_dn[i], vin, vbn[i]);
    end
    for (int j = 0; j < 3; j++) begin
      vmp[j] = mp_in[j] ? VREFP : VREFN;
      vmn[j] = mn_in[j] ? VREFP : VREFN;
    end
    vmp[3] = mp_mid ? VCM : VREFN;
    vmn[3] = mn_mid ? VCM : VREFN;
    if (smpt !== 1'b0) begin                     // top plates on VCM: reference follows
      for (int i = 0; i < 8; i++) begin vsp[i] = vbp[i]; vsn[i] = vbn[i]; end
      for (int j = 0; j < 4; j++) begin vmsp[j] = vmp[j]; vmsn[j] = vmn[j]; end
    end
  end

  // TOP PLATES
  function automatic real plate_sh(input int side);
    real t;
    t = VCM;
    for (int i = 0; i < 8; i++)
      if (side == 0) t += (a_sh * w_shp[i]) * (vbp[i] - vsp[i]) / CSH;
      else           t += (a_sh * w_shn[i]) * (vbn[i] - vsn[i]) / CSH;
    return side == 0 ? t + leak_p + ktc_shp : t + leak_n + ktc_shn;
  endfunction

  function automatic real plate_m(input int side);
    real t;
    t = VCM;
    for (int j = 0; j < 4; j++)
      if (side == 0) t += (a_m * w_mp[j]) * (vmp[j] - vmsp[j]) / CM;
      else           t += (a_m * w_mn[j]) * (vmn[j] - vmsn[j]) / CM;
    return side == 0 ? t + res_p + ktc_mp : t + res_n + ktc_mn;
  endfunction

  // SAMPLING INSTANT
  // The held bottoms are the inputs tau(v) earlier, with tau_ns_i at v = i * 0.1125 V and linear
  // between. Each plate takes a kT/C draw of sqrt(k T / C) from temp_k and its total capacitance.
  // The Main plates keep main_residue of the last conversion's top-plate excursion.
  // Every S/H bottom is on its sampler at this instant (track).
  always @(negedge smpt) begin
    real dp, dn, t_p, t_n;
    t_p = lookup(0, vip);
    t_n = lookup(0, vin);
    dp = (t_p > 0.0) ? delayed(0, $realtime - t_p) - vip : 0.0;
    dn = (t_n > 0.0) ? delayed(1, $realtime - t_n) - vin : 0.0;
    for (int i = 0; i < 8; i++) begin vsp[i] = vsp[i] + dp; vsn[i] = vsn[i] + dn; end
    ktc_shp = gauss($sqrt(KB * temp_k / (c_sh_ff * 1e-15)));
    ktc_shn = gauss($sqrt(KB * temp_k / (c_sh_ff * 1e-15)));
    ktc_mp  = gauss($sqrt(KB * temp_k / (c_m_ff * 1e-15)));
    ktc_mn  = gauss($sqrt(KB * temp_k / (c_m_ff * 1e-15)));
    res_p = main_residue * exc_p;
    res_n = main_residue * exc_n;
    leak_p = 0.0;
    leak_n = 0.0;
    t_leak = $realtime;
    decision = 0;
  end

  // end of conversion: the Main excursions that the top switches have to clear
  always @(posedge smpt) begin
    exc_p = plate_m(0) - VCM;
    exc_n = plate_m(1) - VCM;
    ktc_shp = 0.0; ktc_shn = 0.0; ktc_mp = 0.0; ktc_mn = 0.0;
    res_p = 0.0; res_n = 0.0;
    leak_p = 0.0; leak_n = 0.0;
  end

  // LEAKAGE
  // I(v) leaks charge off a floating S/H plate (positive out of the plate, towards VCM). leak_na_i is
  // taken at the plate voltage v = i * 0.1125 V and integrated at every CLKC edge.
  task automatic leak_step;
    real dt, vp, vn;
    if (smpt !== 1'b0) return;
    dt = ($realtime - t_leak) * 1e-9;
    vp = plate_sh(0);
    vn = plate_sh(1);
    leak_p = leak_p - lookup(1, vp) * 1e-9 * dt / (c_sh_ff * 1e-15);
    leak_n = leak_n - lookup(1, vn) * 1e-9 * dt / (c_sh_ff * 1e-15);
    t_leak = $realtime;
  endtask

  always @(negedge clkc) leak_step;

  // COMPARATOR
  real tshp, tshn, tmp, tmn, k, vx;
  always @(posedge clkc) begin
    leak_step;
    decision = decision + 1;
    #(T_DECIDE);
    k = k_d[(decision < 6) ? 6 : (decision > 10) ? 10 : decision];
    tshp = plate_sh(0);
    tshn = plate_sh(1);
    tmp = plate_m(0);
    tmn = plate_m(1);
    vx = offset_mv * 1e-3 + gauss(noise_mv * 1e-3);
    cmp = (tshp + k * tmp + vx) < (tshn + k * tmn);
  end

endmodule
