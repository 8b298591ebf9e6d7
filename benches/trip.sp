sorrel_trip trip point and its shift under supply ripple

.include ../spice/sorrel_trip.spice

* sequence, counted in decisions from the first rising clock edge
.param period=40n
.param first_search=12
.param coarse_first=10.24m coarse_steps=11
.param fine_first=1.28m fine_steps=8
.param settle=5
.param ripple_start={first_search + coarse_steps}
.param set_a={ripple_start + settle}
.param inversion={set_a + 5 * fine_steps}
.param set_b={inversion + settle}
.param stop_time={(set_b + 5 * fine_steps) * period + 1n}

* ripple, delayed from the rising clock edge to its own edge at their 50 % points
.param ripple=100m ripple_period=50n ripple_delay=0.5n
.param ripple_edge={period / 2 + 0.1n + ripple_start * period + ripple_delay - 0.5n}
.param inversion_edge={ripple_edge + (inversion - ripple_start) * period}
.param ripple_cycles={(inversion - ripple_start) * period / ripple_period}

* supply ramp and ripple
vramp vramp 0 pwl(0 0 100n {vdd})
vripple_a ripple_a vramp pulse(0 {ripple / 2} {ripple_edge} 1n 1n {ripple_period / 2 - 1n} {ripple_period} {ripple_cycles})
vripple_b ripple_b ripple_a pulse(0 {-ripple / 2} {ripple_edge + ripple_period / 2} 1n 1n {ripple_period / 2 - 1n} {ripple_period} {ripple_cycles - 1})
vripple_c ripple_c ripple_b pulse(0 {ripple / 2} {inversion_edge - ripple_period / 2} 1n 1n {ripple_period / 2 - 1n} {ripple_period})
vripple_d vdd ripple_c pulse(0 {-ripple / 2} {inversion_edge} 1n 1n {ripple_period / 2 - 1n} {ripple_period})
vss vss 0 0
ibias vdd ibias 10u

* clock, low for the first half period
vclk clk_source 0 pulse(0 {vdd} {period / 2} 0.2n 0.2n {period / 2 - 0.2n} {period})
rclk clk_source clk 50

* inputs
binp inp_source 0 v = {vcm} + 0.5 * v(differential)
binn inn_source 0 v = {vcm} - 0.5 * v(differential)
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut vdd vss inp inn clk ibias outp outn sorrel_trip
coutp outp 0 50f
coutn outn 0 50f

* search bookkeeping
* five decisions span four ripple periods, so decision n of a ripple set belongs to search n mod 5
* cycle n runs from 10 ns after rising edge n to 10 ns after the next one, so it
* holds falling edge n, where decision n is read and the input moves
.func cycle(t) {floor((t - 0.75 * period - 0.1n) / period)}
.func limit(x, low, high) {min(max(x, low), high)}
.func position(n) {n - 5 * floor(n / 5)}
.func owner(n) {(n >= set_a && n < inversion) ? (position(n - set_a)) : ((n >= set_b && n < set_b + 5 * fine_steps) ? (5 + position(n - set_b)) : (-1))}
.func coarse_step(n) {coarse_first * pow(0.5, limit(n - first_search, 0, coarse_steps - 1))}
.func fine_step(n, start) {fine_first * pow(0.5, limit(floor((n - start) / 5), 0, fine_steps - 1))}
.func coarse_used(n) {n >= first_search && n < first_search + coarse_steps}
.func direction(p, n) {(p > n) ? (-1) : (1)}

* update window after each falling clock edge
vwindow window 0 pulse(0 1 {period + 0.1n} 0.1n 0.1n 0.1n {period})

* dac integrators
* a window moves a dac by its step. Outside the windows each dac is pulled onto the
* grid of its current step, of which every value of its search is a multiple, so
* integration error never accumulates and the results are exact.
.param dac_cap=1p window_area=0.2n snap_time=1n
.func snap(x, w, grid) {(w > 0) ? (0) : (dac_cap / snap_time * (grid * floor(x / grid + 0.5) - x))}
.func fine_current(i, t, w, p, n, start) {(abs(owner(cycle(t)) - i) < 0.5) ? (dac_cap / window_area * w * direction(p, n) * fine_step(cycle(t), start)) : (0)}

* input mux
* select rises at even falling edges and falls at odd ones. Each side changes its dac
* only while its weight is zero, so the input moves only inside a window.
vselect select 0 pulse(0 1 {period + 0.1n} 0.3n 0.3n {period - 0.3n} {2 * period})
.func weight(i, t, s) {((abs(owner(2 * ceil(cycle(t) / 2)) - i) < 0.5) ? (1 - s) : (0)) + ((abs(owner(2 * floor(cycle(t) / 2) + 1) - i) < 0.5) ? (s) : (0))}
bdifferential differential 0 v = v(d0)
+ + v(da0) * weight(0, time, v(select)) + v(da1) * weight(1, time, v(select)) + v(da2) * weight(2, time, v(select))
+ + v(da3) * weight(3, time, v(select)) + v(da4) * weight(4, time, v(select))
+ + v(db0) * weight(5, time, v(select)) + v(db1) * weight(6, time, v(select)) + v(db2) * weight(7, time, v(select))
+ + v(db3) * weight(8, time, v(select)) + v(db4) * weight(9, time, v(select))

* offset search, absolute
cd0 d0 0 {dac_cap}
bd0 0 d0 i = {dac_cap / window_area} * v(window) * direction(v(outp), v(outn)) * (coarse_used(cycle(time)) ? (coarse_step(cycle(time))) : (0))
+ + snap(v(d0), v(window), coarse_step(cycle(time)))

* ripple searches relative to the trip point, one for each phase before the inversion (a) and after it (b)
cda0 da0 0 {dac_cap}
cda1 da1 0 {dac_cap}
cda2 da2 0 {dac_cap}
cda3 da3 0 {dac_cap}
cda4 da4 0 {dac_cap}
cdb0 db0 0 {dac_cap}
cdb1 db1 0 {dac_cap}
cdb2 db2 0 {dac_cap}
cdb3 db3 0 {dac_cap}
cdb4 db4 0 {dac_cap}
bda0 0 da0 i = fine_current(0, time, v(window), v(outp), v(outn), set_a) + snap(v(da0), v(window), fine_step(cycle(time), set_a))
bda1 0 da1 i = fine_current(1, time, v(window), v(outp), v(outn), set_a) + snap(v(da1), v(window), fine_step(cycle(time), set_a))
bda2 0 da2 i = fine_current(2, time, v(window), v(outp), v(outn), set_a) + snap(v(da2), v(window), fine_step(cycle(time), set_a))
bda3 0 da3 i = fine_current(3, time, v(window), v(outp), v(outn), set_a) + snap(v(da3), v(window), fine_step(cycle(time), set_a))
bda4 0 da4 i = fine_current(4, time, v(window), v(outp), v(outn), set_a) + snap(v(da4), v(window), fine_step(cycle(time), set_a))
bdb0 0 db0 i = fine_current(5, time, v(window), v(outp), v(outn), set_b) + snap(v(db0), v(window), fine_step(cycle(time), set_b))
bdb1 0 db1 i = fine_current(6, time, v(window), v(outp), v(outn), set_b) + snap(v(db1), v(window), fine_step(cycle(time), set_b))
bdb2 0 db2 i = fine_current(7, time, v(window), v(outp), v(outn), set_b) + snap(v(db2), v(window), fine_step(cycle(time), set_b))
bdb3 0 db3 i = fine_current(8, time, v(window), v(outp), v(outn), set_b) + snap(v(db3), v(window), fine_step(cycle(time), set_b))
bdb4 0 db4 i = fine_current(9, time, v(window), v(outp), v(outn), set_b) + snap(v(db4), v(window), fine_step(cycle(time), set_b))

* count of searched decisions whose outputs were less than vdd/2 apart when read
cinvalid invalid 0 {dac_cap}
rinvalid invalid 0 1t
binvalid 0 invalid i = {dac_cap / window_area} * v(window)
+ * (((coarse_used(cycle(time)) || owner(cycle(time)) >= 0) && abs(v(outp) - v(outn)) < 0.5 * {vdd}) ? (1) : (0))

* a search that ends within half its last step of its range's edge never crossed the trip point
.csparam coarse_edge={coarse_first * (2 - pow(0.5, coarse_steps - 1)) - coarse_first * pow(0.5, coarse_steps)}
.csparam fine_edge={fine_first * (2 - pow(0.5, fine_steps - 1)) - fine_first * pow(0.5, fine_steps)}

.tran 0.1n {stop_time} 0 1n
.save v(d0) v(da0) v(da1) v(da2) v(da3) v(da4) v(db0) v(db1) v(db2) v(db3) v(db4) v(invalid)

.control
set num_threads=1
run
let last = length(time) - 1
let offset_mv = 1e3 * v(d0)[last]
let invalid_count = floor(v(invalid)[last] + 0.5)
let worst = 0
let ended = 0
foreach dac da0 da1 da2 da3 da4 db0 db1 db2 db3 db4
  let result = 1e3 * v($dac)[last]
  echo "ripple search $dac: $&result mV from the trip point"
  if abs(result) > 1e3 * fine_edge
    let ended = ended + 1
  end
  if abs(result) > worst
    let worst = abs(result)
  end
end
let shift_mv = worst
if invalid_count > 0.5
  echo "Error: $&invalid_count decisions found outp and outn less than vdd/2 apart"
else
  if abs(offset_mv) > 1e3 * coarse_edge
    echo "Error: the offset search ended at the edge of its range, $&offset_mv mV"
  else
    print offset_mv
    if ended > 0.5
      echo "Error: $&ended ripple searches ended at the edge of their range"
    else
      print shift_mv
    end
  end
end
.endc

.end
