* ==== input.sp ====================================================================================
* the converter's input as a column's source sees it
* ==================================================================================================
.include ../cells/sadc_core.spice
.param vddl={vdd}
.param tclk=62.5n tframe={16*tclk} ttrack={3.5*tclk}
.param vlow=0.06 vhigh=1.14
* the pixel buffer's output resistance; a sweep of it (--at rsrc=...) gives the settling figure
.param rsrc=200
* The input moves this long after a sampling edge, after the held plates are read (10 ns), so that
* its step does not reach the reading through the open switches.
.param tstep=20n tread=10n
.csparam tframe={tframe}
.csparam ttrack={ttrack}
.csparam tread={tread}
.csparam swing={vhigh-vlow}

* held differential to about 10 uV, as the memory bench
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* ---- supplies and references ---------------------------------------------------------------------
VAVDD AVDD 0 {vdd}
VVDRV VDRV 0 {vdd}
VCVDD CVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- SMP -----------------------------------------------------------------------------------------
* low at first, as after a reset; a sampling edge at every multiple of tframe, through a kit buffer
VSMPI SMPI 0 PULSE(0 {vddl} {tframe-ttrack} 0.2n 0.2n {ttrack-0.2n} {tframe})
XBS SMPI 0 0 VDDL VDDL SMP sky130_fd_sc_hd__buf_2
VLOW LOW 0 0

* ---- inputs --------------------------------------------------------------------------------------
* Edges 1 to 5 sample +F, -F, -F, +F, +F (F: each side at the end of its range), as the memory bench:
* edges 2 and 4 after a far frame, 3 and 5 after a near one. The 0 V sources measure each side's
* current.
VINP INP_SRC 0 PWL(0 {vhigh} {tframe+tstep} {vhigh} {tframe+tstep+1n} {vlow}
+ {3*tframe+tstep} {vlow} {3*tframe+tstep+1n} {vhigh})
VINN INN_SRC 0 PWL(0 {vlow} {tframe+tstep} {vlow} {tframe+tstep+1n} {vhigh}
+ {3*tframe+tstep} {vhigh} {3*tframe+tstep+1n} {vlow})
RINP INP_SRC INP_R {rsrc}
RINN INN_SRC INN_R {rsrc}
VIP INP_R VINP 0
VIN INN_R VINN 0

* ---- the core ------------------------------------------------------------------------------------
* comparator in reset, every plate on VCM
XCORE VINP VINN VREF VCM SMP LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW CMPP CMPN AVDD VDRV CVDD 0 sadc_core

* ---- analysis ------------------------------------------------------------------------------------
.save v(smp) v(xcore.topp) v(xcore.topn) v(vinp) v(vinn) v(inp_src) v(inn_src) i(vip) i(vin)
.tran 0.1n {5*tframe+tstep} 0 0.5n

.control
set num_threads=1
run

* A run that stopped early prints nothing.
let tend = time[length(time) - 1]
let tlast = 5*tframe + tread
if tend < tlast
  echo "input: the transient stopped at $&tend s"
  quit
end

* held differential after a far and after a near frame, in mV
let held = v(xcore.topp) - v(xcore.topn)
let t2 = 2*tframe + tread
let t3 = 3*tframe + tread
let t4 = 4*tframe + tread
let t5 = 5*tframe + tread
meas tran h2 find held at=$&t2
meas tran h3 find held at=$&t3
meas tran h4 find held at=$&t4
meas tran h5 find held at=$&t5
let held_low_far_mv = 1000*h2
let held_low_near_mv = 1000*h3
let held_high_far_mv = 1000*h4
let held_high_near_mv = 1000*h5

* Charge each side draws over a tracking phase that follows a full-scale move (edges 2 and 4), and
* the largest current while it tracks. The sampling capacitance is that charge over the move of the
* side's held top plate.
let ts2 = 2*tframe - ttrack
let te2 = 2*tframe
let ts4 = 4*tframe - ttrack
let te4 = 4*tframe
meas tran qp2 integ i(vip) from=$&ts2 to=$&te2
meas tran qn2 integ i(vin) from=$&ts2 to=$&te2
meas tran qp4 integ i(vip) from=$&ts4 to=$&te4
meas tran qn4 integ i(vin) from=$&ts4 to=$&te4
let tb1 = tframe + tread
meas tran tp1 find v(xcore.topp) at=$&tb1
meas tran tn1 find v(xcore.topn) at=$&tb1
meas tran tp2 find v(xcore.topp) at=$&t2
meas tran tn2 find v(xcore.topn) at=$&t2
meas tran tp4 find v(xcore.topp) at=$&t4
meas tran tn4 find v(xcore.topn) at=$&t4
let cs = vector(4)
let cs[0] = abs(qp2/(tp2 - tp1))
let cs[1] = abs(qn2/(tn2 - tn1))
let cs[2] = abs(qp4/(tp4 - tp2))
let cs[3] = abs(qn4/(tn4 - tn2))
let cs_min_pf = 1e12*vecmin(cs)
let cs_max_pf = 1e12*vecmax(cs)
let charges = vector(4)
let charges[0] = abs(qp2)
let charges[1] = abs(qn2)
let charges[2] = abs(qp4)
let charges[3] = abs(qn4)
let charge_pc = 1e12*vecmax(charges)
* both sides' sources, their largest current either way over each tracking phase
let currents = vector(8)
let k = 0
let edge = 2
while edge <= 4
  let ta = edge*tframe - ttrack
  let tb = edge*tframe
  meas tran ipa max i(vip) from=$&ta to=$&tb
  meas tran ipb min i(vip) from=$&ta to=$&tb
  meas tran ina max i(vin) from=$&ta to=$&tb
  meas tran inb min i(vin) from=$&ta to=$&tb
  let currents[k] = abs(ipa)
  let currents[k + 1] = abs(ipb)
  let currents[k + 2] = abs(ina)
  let currents[k + 3] = abs(inb)
  let k = k + 4
  let edge = edge + 2
end
let peak_ma = 1e3*vecmax(currents)

* kickback: the largest move of the input pins from their sources within tread of each edge
let kick = vector(8)
let k = 0
let edge = 2
while edge <= 5
  let ta = edge*tframe - 1n
  let tb = edge*tframe + tread
  meas tran kp max v(vinp) from=$&ta to=$&tb
  meas tran kq min v(vinp) from=$&ta to=$&tb
  meas tran sp find v(inp_src) at=$&ta
  meas tran kn max v(vinn) from=$&ta to=$&tb
  meas tran kr min v(vinn) from=$&ta to=$&tb
  meas tran sn find v(inn_src) at=$&ta
  let kick[k] = max(abs(kp - sp), abs(kq - sp))
  let kick[k + 1] = max(abs(kn - sn), abs(kr - sn))
  let k = k + 2
  let edge = edge + 1
end
let kick_mv = 1000*vecmax(kick)

print held_low_far_mv held_low_near_mv held_high_far_mv held_high_near_mv cs_min_pf cs_max_pf charge_pc peak_ma kick_mv
* batch mode would run the netlist's .tran again after this block
quit
.endc
