clkgen edge order and clock-to-lat delay
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/helper_clkgen/clkgen.spice
.option seed=1
.option method=gear reltol=1e-4
.temp 27
.param vsup=3.3
.param vhalf={vsup/2}

* supply ramp, then a 25 MHz clock through 50 ohm
vdd vdd 0 pwl(0 0 5n {vsup})
vss vss 0 0
vclk clk_src 0 pulse(0 {vsup} 20n 0.2n 0.2n 19.8n 40n)
rclk clk_src clk 50

xdut vdd vss clk lat eq eq_b ref ref_b smp smp_b clkgen

* next-stage loads
clat lat 0 30f
ceq eq 0 10f
ceq_b eq_b 0 10f
cref ref 0 20f
cref_b ref_b 0 20f
csmp smp 0 20f
csmp_b smp_b 0 20f

.tran 10p 140n

* rising clk edge of the third cycle (100 ns)
.meas tran r_ref trig v(clk) val={vhalf} td=95n rise=1 targ v(ref) val={vhalf} td=95n fall=1
.meas tran r_ref_b trig v(clk) val={vhalf} td=95n rise=1 targ v(ref_b) val={vhalf} td=95n rise=1
.meas tran r_eq trig v(clk) val={vhalf} td=95n rise=1 targ v(eq) val={vhalf} td=95n fall=1
.meas tran r_eq_b trig v(clk) val={vhalf} td=95n rise=1 targ v(eq_b) val={vhalf} td=95n rise=1
.meas tran r_lat trig v(clk) val={vhalf} td=95n rise=1 targ v(lat) val={vhalf} td=95n rise=1
.meas tran r_smp trig v(clk) val={vhalf} td=95n rise=1 targ v(smp) val={vhalf} td=95n rise=1
.meas tran r_smp_b trig v(clk) val={vhalf} td=95n rise=1 targ v(smp_b) val={vhalf} td=95n fall=1

* falling clk edge (120 ns)
.meas tran f_lat trig v(clk) val={vhalf} td=115n fall=1 targ v(lat) val={vhalf} td=115n fall=1
.meas tran f_eq trig v(clk) val={vhalf} td=115n fall=1 targ v(eq) val={vhalf} td=115n rise=1
.meas tran f_eq_b trig v(clk) val={vhalf} td=115n fall=1 targ v(eq_b) val={vhalf} td=115n fall=1
.meas tran f_smp trig v(clk) val={vhalf} td=115n fall=1 targ v(smp) val={vhalf} td=115n fall=1
.meas tran f_smp_b trig v(clk) val={vhalf} td=115n fall=1 targ v(smp_b) val={vhalf} td=115n rise=1
.meas tran f_ref trig v(clk) val={vhalf} td=115n fall=1 targ v(ref) val={vhalf} td=115n rise=1
.meas tran f_ref_b trig v(clk) val={vhalf} td=115n fall=1 targ v(ref_b) val={vhalf} td=115n fall=1

* figures in ns
.meas tran tclk_lat_ns param='r_lat*1e9'
.meas tran r_ref_ns param='r_ref*1e9'
.meas tran r_eq_ns param='r_eq*1e9'
.meas tran r_lat_ns param='r_lat*1e9'
.meas tran r_smp_ns param='r_smp*1e9'
.meas tran f_lat_ns param='f_lat*1e9'
.meas tran f_eq_ns param='f_eq*1e9'
.meas tran f_smp_ns param='f_smp*1e9'
.meas tran f_ref_ns param='f_ref*1e9'
.meas tran eq_lat_gap_ns param='(r_lat-r_eq)*1e9'
.meas tran min_gap_ns param='1e9*min(min(min(r_eq-r_ref, r_lat-r_eq), min(r_smp-r_ref, f_eq-f_lat)), min(f_smp-f_eq, f_ref-f_smp))'
.meas tran ivdd avg i(vdd) from=60n to=140n
.meas tran supply_uw param='-ivdd*vsup*1e6'
.meas tran max_skew_ns param='1e9*max(max(max(abs(r_ref_b-r_ref), abs(r_eq_b-r_eq)), max(abs(r_smp_b-r_smp), abs(f_eq_b-f_eq))), max(abs(f_smp_b-f_smp), abs(f_ref_b-f_ref)))'

.control
set num_threads=1
.endc
.end
