* integral nonlinearity of the CSA over 10 to 100 fC of each polarity

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

* the charge is a current of 10 ns between the half-points of 1 ns edges,
* into IN for the positive polarity, which moves OUT down; the control
* section sets its height
iq 0 in dc 0 pulse(0 1u 10n 1n 1n 9n 1)

.control
set num_threads=1
setplot new
set results = $curplot
let charges_fc = 10 * vector(10) + 10
let steps_pos = vector(10)
let steps_neg = vector(10)
let x_moves = vector(20)
let pulse = vector(7)
let pulse[0] = 0
let pulse[2] = 10n
let pulse[3] = 1n
let pulse[4] = 1n
let pulse[5] = 9n
let pulse[6] = 1
let run = 0

* one transient for each charge, each from the checked quiescent point
foreach polarity 1 -1
  foreach charge 10 20 30 40 50 60 70 80 90 100
    setplot $results
    let pulse[1] = $polarity * $charge * 1e-15 / 10n
    alter @iq[pulse] = pulse
    tran 5n 1u 0 20n
    let start_in = v(in)[0]
    let start_out = v(out)[0]
    let start_x = v(xdut.x)[0]
    let moved = v(out) - start_out
    let x_ref = v(xdut.x) - v(xdut.ref)
    let x_move = vecmax(abs(x_ref - x_ref[0]))
    let step_down = -vecmin(moved)
    let step_up = vecmax(moved)
    let peak = vecmax(abs(moved))
    let peak_time = vecmax((abs(moved) ge peak) * time)
    set filetype=ascii
    write step{$polarity}_{$charge}.raw v(out) v(xdut.x) v(xdut.ref)
    set run_plot = $curplot
    setplot $results

    * an if reads vectors of the current plot alone, so each figure of the
    * run is copied here first
    let start_in = {$run_plot}.start_in
    let start_out = {$run_plot}.start_out
    let start_x = {$run_plot}.start_x
    let step_down = {$run_plot}.step_down
    let step_up = {$run_plot}.step_up
    let peak_time = {$run_plot}.peak_time
    if run eq 0
      let in_op = start_in
      let out_op = start_out
      let x_op = start_x
      print in_op out_op x_op
    end
    if abs(start_in - in_op) > 1m
      echo "the run of $charge fC started with IN off the quiescent point"
      let voided = no_such_vector
    end
    if abs(start_out - out_op) > 1m
      echo "the run of $charge fC started with OUT off the quiescent point"
      let voided = no_such_vector
    end
    if peak_time > 0.8u
      echo "the output of the $charge fC run had not reached its peak by 0.8 us"
      let voided = no_such_vector
    end
    if $polarity * (step_down - step_up) < 0
      echo "the output of the run of $polarity times $charge fC moved the wrong way"
      let voided = no_such_vector
    end
    let x_moves[run] = {$run_plot}.x_move
    if $polarity > 0
      let steps_pos[run] = step_down
    else
      let steps_neg[run - 10] = step_up
    end
    let run = run + 1
  end
end

* deviations from the best line through zero, over that line at 100 fC
setplot $results
let gain_pos = mean(charges_fc * steps_pos) / mean(charges_fc * charges_fc)
let gain_neg = mean(charges_fc * steps_neg) / mean(charges_fc * charges_fc)
let inl_pos_pct = 100 * vecmax(abs(steps_pos - gain_pos * charges_fc)) / (gain_pos * 100)
let inl_neg_pct = 100 * vecmax(abs(steps_neg - gain_neg * charges_fc)) / (gain_neg * 100)
let x_excursion_mv = 1e3 * vecmax(x_moves)
let gain_pos_mv_fc = 1e3 * gain_pos
let gain_neg_mv_fc = 1e3 * gain_neg
print gain_pos_mv_fc gain_neg_mv_fc
print inl_pos_pct inl_neg_pct x_excursion_mv
print steps_pos steps_neg
.endc
.end
