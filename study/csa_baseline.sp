* output baseline of the CSA split into the terms of its mismatch

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

* Rs as simulated, three segments at the model's 25 C value, which ngspice
* keeps at every temperature (Primitives manual, Resistor string). A fixed
* value is used because V(B) - V(X) over the current in Rs is no measure of
* Rs in a sample whose errors cancel.
.param rs_design = 47311
.csparam rs_ohm = 'rs_design'

.control
set num_threads=1
op
let in_op = v(in)
let out_op = v(out)
let x_op = v(xdut.x)
print in_op out_op x_op

* Ib into X, 8 pfet leaves of csa_bias, and its copy IBCOPY, 8 nfet leaves
* mirrored from the two-leaf diode on FEED, which two pfet leaves feed
let ib = 0
foreach leaf 2 6 12 16 18 22 28 32
  let ib = ib + @m.xdut.xbias.xsources.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
end
let feed = 0
foreach leaf 9 25
  let feed = feed + @m.xdut.xbias.xsources.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
end
let ibcopy = 0
foreach leaf 3 5 11 13 16 18 24 26
  let ibcopy = ibcopy + @m.xdut.xbias.xsinks.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
end

* the 20-unit sides of the four divider mirrors, 240 leaves each in rows of
* 25 places, of which the first two, the last two and the thirteenth (the
* output leaf) are no part of them
let mo = 0
let divider_p_in = 0
let compensation_p_in = 0
let compensation_n_in = 0
foreach row 0 25 50 75 100 125 150 175 200 225 250 275
  foreach place 2 3 4 5 6 7 8 9 10 11 13 14 15 16 17 18 19 20 21 22
    let index = $row + $place
    set leaf = "$&index"
    let mo = mo + @m.xdut.xdivider_n.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
    let divider_p_in = divider_p_in + @m.xdut.xdivider_p.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
    let compensation_p_in = compensation_p_in + @m.xdut.xcompensation_p.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
    let compensation_n_in = compensation_n_in + @m.xdut.xcompensation_n.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
  end
end

* the unit sides, 12 leaves each
let divided = 0
let divider_out = 0
let compensation = 0
let compensation_out = 0
foreach leaf 12 37 62 87 112 137 162 187 212 237 262 287
  let divided = divided + @m.xdut.xdivider_n.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
  let divider_out = divider_out + @m.xdut.xdivider_p.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
  let compensation = compensation + @m.xdut.xcompensation_p.xm{$leaf}.msky130_fd_pr__pfet_01v8[id]
  let compensation_out = compensation_out + @m.xdut.xcompensation_n.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
end

* current in Rs from B to X, read on the head of its first segment
let i_rs = @r.xdut.xrs.xr1.x0.rend1[i]

let ib_ua = 1e6 * ib
let ibcopy_ua = 1e6 * ibcopy
let i_rs_na = 1e9 * i_rs
let ib_rs_mv = 1e3 * ib * rs_ohm
let rs_drop_mv = 1e3 * (v(xdut.b) - v(xdut.x))
print ib_ua ibcopy_ua i_rs_na ib_rs_mv rs_drop_mv

* Kirchhoff at X (Ib and Rs in, MO out) and at IN (the divider in, the
* compensation out), and at the three inner nodes of the chains
let kcl_x_na = 1e9 * (mo - ib - i_rs)
let kcl_in_pa = 1e12 * (divider_out - compensation_out)
let kcl_divided_pa = 1e12 * (divider_p_in - divided)
let kcl_ibcopy_pa = 1e12 * (compensation_p_in - ibcopy)
let kcl_compensation_pa = 1e12 * (compensation_n_in - compensation)
print kcl_x_na kcl_in_pa kcl_divided_pa kcl_ibcopy_pa kcl_compensation_pa

* ratio errors against 1/20 a mirror and 1/400 a chain, positive where more
* current comes out than the ratio gives
let error_divider_n_pct = 100 * (20 * divided / mo - 1)
let error_divider_p_pct = 100 * (20 * divider_out / divided - 1)
let error_divider_pct = 100 * (400 * divider_out / mo - 1)
let error_compensation_p_pct = 100 * (20 * compensation / ibcopy - 1)
let error_compensation_n_pct = 100 * (20 * compensation_out / compensation - 1)
let error_compensation_pct = 100 * (400 * compensation_out / ibcopy - 1)
let error_ib_p_pct = 100 * (4 * feed / ib - 1)
let error_ib_n_pct = 100 * (ibcopy / (4 * feed) - 1)
let error_ib_pct = 100 * (ibcopy / ib - 1)
let error_input_pct = 100 * (divider_out / compensation_out - 1)
print error_divider_n_pct error_divider_p_pct error_divider_pct
print error_compensation_p_pct error_compensation_n_pct error_compensation_pct
print error_ib_p_pct error_ib_n_pct error_ib_pct error_input_pct

* The loop settles where the divider chain hands IN what the compensation
* chain and M1's gate take from it, so with P = MO / Ib
*   P = (1 + e_ib) (1 + e_compensation) (1 + e_input) / (1 + e_divider)
* exactly, and Rs carries Ib (P - 1). That raises B, and OUT one follower
* Vgs above it, by Ib Rs (P - 1). A copy of Ib, or a compensation chain,
* that passes more raises OUT, and a divider chain that passes more lowers
* it, because the loop then needs less current in Rs. Each factor's share
* is its logarithm scaled by Ib Rs (P - 1) / ln P, so that the shares add
* up to Ib Rs (P - 1) exactly; to first order a share is Ib Rs e.
let p = mo / ib
let log_p = ln(p)
let scale = 1e3 * ib * rs_ohm
if abs(log_p) > 1e-12
  let scale = 1e3 * ib * rs_ohm * (p - 1) / log_p
end
let term_divider_mv = -scale * ln(400 * divider_out / mo)
let term_compensation_mv = scale * ln(400 * compensation_out / ibcopy)
let term_ib_mv = scale * ln(ibcopy / ib)
let term_input_mv = scale * ln(divider_out / compensation_out)
print term_divider_mv term_compensation_mv term_ib_mv term_input_mv

* the node terms, each with weight one. OUT sits one follower Vgs over B,
* B sits V(B) - V(X) over X, the pair holds X at REF plus its offset, and
* REF sits one replica Vgs under the tap, so OUT - 1.05 V is the tap's
* error, plus the follower's Vgs less the replica's, plus X - REF, plus
* V(B) - V(X). The nominal tap is 14 of the divider's 24 segments. The
* follower also carries the current in Rs, and its source rides on B
* against a grounded body, so its term moves with that current by about
* 1/gm + (gmbs/gm) Rs, over 20 kOhm at tt.
let tap_v = 14 / 24 * v(vdd)
let follower_vgs_v = v(out) - v(xdut.b)
let replica_vgs_v = v(xdut.ref_gate) - v(xdut.ref)
let term_ref_tap_mv = 1e3 * (v(xdut.ref_gate) - tap_v)
let term_follower_mv = 1e3 * (follower_vgs_v - replica_vgs_v)
let term_pair_mv = 1e3 * (v(xdut.x) - v(xdut.ref))
print term_ref_tap_mv term_follower_mv term_pair_mv follower_vgs_v replica_vgs_v

* the follower's and replica's currents, which set their Vgs with their
* thresholds
let follower_ua = 0
foreach leaf 1 2 3 4 5 6 7 8 9 10 13 14 15 16 17 18 19 20 21 22
  let follower_ua = follower_ua + 1e6 * @m.xdut.xfollower.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
end
let replica_ua = 0
foreach leaf 1 2 3 4
  let replica_ua = replica_ua + 1e6 * @m.xdut.xreplica.xm{$leaf}.msky130_fd_pr__nfet_01v8[id]
end
let error_follower_current_pct = 100 * (follower_ua / (5 * replica_ua) - 1)
print follower_ua replica_ua error_follower_current_pct

* the baseline against the sum of the terms. The residual is what the fixed
* Rs leaves out, (Rs - rs_design) times the current in Rs, and the junction
* leakage at X times Rs.
let baseline_v = v(out)
let baseline_dev_mv = 1e3 * (v(out) - tap_v)
let term_sum_mv = term_divider_mv + term_compensation_mv + term_ib_mv + term_input_mv + term_ref_tap_mv + term_follower_mv + term_pair_mv
let residual_mv = baseline_dev_mv - term_sum_mv
print baseline_v baseline_dev_mv term_sum_mv residual_mv
.endc
.end
