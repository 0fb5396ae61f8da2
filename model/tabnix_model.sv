// Real-number model of the Tabnix analog top: both sampling switches, both arrays
// with their drivers, and the comparator with its clock gate and latch. The ports
// are those of tabnix_analog that sar_ctrl sees, with the inputs as reals.
//
// Every figure comes from a parameter file of "name value" lines, written by
// tabnix.model from the block decks at one corner and mismatch sample; a name not
// in the file keeps the ideal value below. Voltages in V, times in s.
//
//   sampling:   vh = h0 + h1*vid + h2*vid^2 + h3*vid^3 - (lag0 + lag2*vid^2)*dvid/dt
//               + kT/C noise (sigma_ktc)
//   hold:       the plate difference follows the input by feedthrough*(vid - vid_sampled)
//   arrays:     vd = vh + feedthrough term - sum step_p[k]*sp[k] + sum step_n[k]*sn[k]
//   comparator: cmp = (vd + kick - trip + noise > 0) at each clkc rise,
//               trip = offset +/- trip_shift/2 after a held 1 / 0
//                      + sum shift_p[k]*sp[k] + shift_n[k]*sn[k] over the bits moved,
//               noise of sigma_cmp a decision
//   bit shifts: the comparator's common-mode kick, returned through the bottom-plate
//               drivers at unequal rates, is a differential error that follows the
//               bits moved; measured per bit and direction, the shifts add
//   kickback:   after a decision of overdrive od, kick += residue(od), signed and
//               cumulative until the next sample; residue from a table over od

`timescale 1ns / 1ps

module tabnix_model (
    input  logic       clk,
    input  logic       smp,
    input  logic       cen,
    input  logic [8:0] sp,
    input  logic [8:0] sn,
    input  real        vinp,
    input  real        vinn,
    input  real        dvid_dt,  // slope of the differential input (V/s), for the track lag
    output logic       cmp
);

  localparam int MaxTable = 32;

  // ideal values: VREF 1.0 V, 512 units a side, no parasitic
  real step_p[9];
  real step_n[9];
  real h0 = 0.0, h1 = 1.0, h2 = 0.0, h3 = 0.0;
  real lag0 = 0.0, lag2 = 0.0;
  real feedthrough = 0.0;
  real offset = 0.0, trip_shift = 0.0;
  real shift_p[9];  // trip shift while bit k is moved by sp (V)
  real shift_n[9];  // and by sn
  real sigma_cmp = 0.0, sigma_ktc = 0.0;
  real kick_scale = 1.0;  // 1: the residue table as measured; 0: none
  int unsigned seed = 1;
  int table_size = 0;
  real table_od[MaxTable];
  real table_res[MaxTable];

  // state
  real vid_sampled, vh, kick;
  bit  last_decision;

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // standard normal deviate from two uniform ones (Box-Muller); the generator is
  // seeded once from the parameter file
  function automatic real normal();
    real u1, u2;
    u1 = (real'($urandom) + 1.0) / 4294967297.0;
    u2 = real'($urandom) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // residue of one decision at overdrive od: linear in log10|od| between the
  // table's nearest entries of the same sign on either side, held at its ends
  function automatic real residue(real od);
    real x, xi, x_lo = 0.0, x_hi = 0.0, r_lo = 0.0, r_hi = 0.0;
    bit have_lo = 0, have_hi = 0;
    if (table_size == 0 || od == 0.0) return 0.0;
    x = $log10(magnitude(od));
    for (int i = 0; i < table_size; i++) begin
      if ((table_od[i] > 0.0) != (od > 0.0)) continue;
      xi = $log10(magnitude(table_od[i]));
      if (xi <= x && (!have_lo || xi > x_lo)) begin
        x_lo = xi;
        r_lo = table_res[i];
        have_lo = 1;
      end
      if (xi > x && (!have_hi || xi < x_hi)) begin
        x_hi = xi;
        r_hi = table_res[i];
        have_hi = 1;
      end
    end
    if (have_lo && have_hi) return r_lo + (r_hi - r_lo) * (x - x_lo) / (x_hi - x_lo);
    if (have_lo) return r_lo;
    if (have_hi) return r_hi;
    return 0.0;
  endfunction

  // parameters from the file named by +params=FILE
  initial begin
    string path, name;
    real value;
    int fd, got, index;
    for (int k = 0; k < 9; k++) begin
      step_p[k] = 1.0 * (2.0 ** k) / 512.0;
      step_n[k] = step_p[k];
      shift_p[k] = 0.0;
      shift_n[k] = 0.0;
    end
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "tabnix_model: can't open %s", path);
      while (!$feof(fd)) begin
        got = $fscanf(fd, "%s %f\n", name, value);
        if (got != 2) begin
          if (!$feof(fd)) $fatal(1, "tabnix_model: unreadable line in %s", path);
          break;
        end
        if (name.len() == 7 && name.substr(0, 5) == "step_p") step_p[name.substr(6, 6).atoi()] = value;
        else if (name.len() == 7 && name.substr(0, 5) == "step_n") step_n[name.substr(6, 6).atoi()] = value;
        else if (name.len() == 8 && name.substr(0, 6) == "shift_p") shift_p[name.substr(7, 7).atoi()] = value;
        else if (name.len() == 8 && name.substr(0, 6) == "shift_n") shift_n[name.substr(7, 7).atoi()] = value;
        else if (name.len() > 9 && name.substr(0, 8) == "table_od_") begin
          index = name.substr(9, name.len() - 1).atoi();
          if (index >= MaxTable) $fatal(1, "tabnix_model: %s beyond the table", name);
          table_od[index] = value;
          if (index + 1 > table_size) table_size = index + 1;
        end else if (name.len() > 10 && name.substr(0, 9) == "table_res_") begin
          index = name.substr(10, name.len() - 1).atoi();
          if (index >= MaxTable) $fatal(1, "tabnix_model: %s beyond the table", name);
          table_res[index] = value;
        end
        else if (name == "h0") h0 = value;
        else if (name == "h1") h1 = value;
        else if (name == "h2") h2 = value;
        else if (name == "h3") h3 = value;
        else if (name == "lag0") lag0 = value;
        else if (name == "lag2") lag2 = value;
        else if (name == "feedthrough") feedthrough = value;
        else if (name == "offset") offset = value;
        else if (name == "trip_shift") trip_shift = value;
        else if (name == "sigma_cmp") sigma_cmp = value;
        else if (name == "sigma_ktc") sigma_ktc = value;
        else if (name == "kick_scale") kick_scale = value;
        else if (name == "seed") seed = int'(value);
        else $fatal(1, "tabnix_model: unknown parameter %s in %s", name, path);
      end
      $fclose(fd);
    end
    void'($urandom(seed));
    vid_sampled = 0.0;
    vh = 0.0;
    kick = 0.0;
    last_decision = 0;
    cmp = 0;
  end

  // the switches open at the fall of smp: the plates hold the input as the
  // switch transfers it, with the lag of the track and kT/C noise
  always @(negedge smp) begin
    real vid;
    vid = vinp - vinn;
    vid_sampled = vid;
    vh = h0 + h1 * vid + h2 * vid * vid + h3 * vid * vid * vid - (lag0 + lag2 * vid * vid) * dvid_dt;
    if (sigma_ktc > 0.0) vh += sigma_ktc * normal();
    kick = 0.0;
  end

  // the plate difference with the arrays' moves: a P move lowers it, an N move raises it
  function automatic real plates();
    real vd;
    vd = vh + feedthrough * ((vinp - vinn) - vid_sampled);
    for (int k = 0; k < 9; k++) begin
      if (sp[k]) vd -= step_p[k];
      if (sn[k]) vd += step_n[k];
    end
    return vd;
  endfunction

  // the trip's shift from the bits moved before this decision
  function automatic real moved_shift();
    real total;
    total = 0.0;
    for (int k = 0; k < 9; k++) begin
      if (sp[k]) total += shift_p[k];
      if (sn[k]) total += shift_n[k];
    end
    return total;
  endfunction

  // a decision at each clkc rise (clk rises while cen is high); the latch holds it
  always @(posedge clk) begin
    real od;
    if (cen) begin
      od = plates() + kick - (offset + (last_decision ? trip_shift : -trip_shift) / 2.0 + moved_shift());
      if (sigma_cmp > 0.0) od += sigma_cmp * normal();
      last_decision = od > 0.0;
      cmp <= last_decision;
      kick += kick_scale * residue(od);
    end
  end

endmodule
