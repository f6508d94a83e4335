* ==== sample_stress.sp ============================================================================
* largest terminal voltages of the sampler's devices, full-swing inputs
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}
.param tclk=62.5n tframe={16*tclk} ttrack={3.5*tclk}
.param frames=4
.param vlow=0.06 vhigh=1.14
* the input steps this long after each sampling clock edge, as in the hold bench
.param tstep=4n
.csparam tstop={(frames + 1)*tframe}

* ---- supplies and SMP ----------------------------------------------------------------------------
* SMP starts low, as after a reset, and samples at every multiple of tframe.
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 PULSE(0 {vddl} {tframe-ttrack} 0.2n 0.2n {ttrack-0.2n} {tframe})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2

* ---- inputs --------------------------------------------------------------------------------------
* as in sample_body: each side swaps between vlow and vhigh right after every sampling edge
VINP inp_src 0 PULSE({vlow} {vhigh} {tframe+tstep} 1n 1n {tframe-1n} {2*tframe})
VINN inn_src 0 PULSE({vhigh} {vlow} {tframe+tstep} 1n 1n {tframe-1n} {2*tframe})
RINP inp_src vinp 200
RINN inn_src vinn 200

* ---- sampler into the array ----------------------------------------------------------------------
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS  vcms 0 {vcm}
RCM   vcms vcm 50
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.save v(avdd) v(vinp) v(vinn) v(topp) v(topn) v(xs.gnp) v(xs.gnn)
+ v(xs.xbp_ct) v(xs.xbp_cb) v(xs.xbp_x) v(xs.xbp_nx) v(xs.xbp_y) v(xs.xbn_ct) v(xs.xbn_cb) v(xs.xbn_x) v(xs.xbn_nx) v(xs.xbn_y)
+ v(xs.xbp_gh) v(xs.xbp_x2) v(xs.xbp_nx2) v(xs.xbn_gh) v(xs.xbn_x2) v(xs.xbn_nx2)
+ v(xs.s1) v(xs.s2) v(xs.gp) v(xs.dl1) v(xs.dl2) v(xs.off) v(xs.lb) v(xs.lbb) v(xs.hb) v(xs.lift)
+ v(xs.liftb) v(xs.xof_m) v(xs.xl3_m) v(xs.xl4_m)
+ v(xs.xd1_n) v(xs.xd1_p) v(xs.xl1_n) v(xs.hbx) v(xs.hbd) v(xs.hbdb) v(xs.hbe) v(xs.hbl) v(xs.xhb1_n) v(xs.xhb1_p) v(xs.xhb4_n) v(xs.xhb4_p)
* The figure is a peak, read at the simulator's own points. At the default tolerance with a 0.5 ns
* largest step it read 2.172 V at tt_1v80_27C, the worst corner there, where reltol 1e-5 with 0.1 ns
* (this setting), 1e-5 with 20 ps and 1e-6 with 5 ps all gave 2.113 V. At ff_1v98_85C, the worst corner
* at this setting, the three gave 2.1167, 2.1167 and 2.1166 V.
.option reltol=1e-5
.tran 0.1n {(frames + 1)*tframe} 0 0.1n

.control
set num_threads=1
run

* A run that stopped early prints nothing, so that the rows fail.
let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "sample_stress: the transient stopped at $&tend s"
  quit
end

* For each device, |Vgs|, |Vgd| and |Vds| over the record; each group keeps its largest.
let zero = 0*v(avdd)

* switches
let sw = zero
foreach side p n
  let d = v(top$side)
  let s = v(vin$side)
  let g = v(xs.gn{$side})
  let f = abs(g - s)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = abs(g - d)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = abs(d - s)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let g = v(xs.gp)
  let f = abs(g - s)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = abs(g - d)
  let sw = sw*(sw ge f) + f*(f gt sw)
end

* bootstraps: gate-source, gate-drain and drain-source of each device in turn
let bt = zero
foreach side p n
  let vin = v(vin$side)
  let g = v(xs.gn{$side})
  let ct = v(xs.xb{$side}_ct)
  let cb = v(xs.xb{$side}_cb)
  let x = v(xs.xb{$side}_x)
  let y = v(xs.xb{$side}_y)
  let nx = v(xs.xb{$side}_nx)
  let gh = v(xs.xb{$side}_gh)
  let hbdb = v(xs.hbdb)
  let x2 = v(xs.xb{$side}_x2)
  let nx2 = v(xs.xb{$side}_nx2)
  * XCHG
  let f = abs(gh - v(avdd))
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(gh - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(ct - v(avdd))
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XGHU
  let f = abs(x2 - gh)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x2 - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(gh - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XGHC
  let f = abs(v(avdd) - hbdb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(avdd) - gh)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(gh - hbdb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XX2CT
  let f = abs(gh - x2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(gh - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x2 - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XX2CAS
  let f = abs(v(avdd) - nx2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(avdd) - x2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x2 - nx2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XX2HB
  let f = abs(hbdb - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(hbdb - nx2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(nx2 - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XX2G
  let f = abs(gh - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(gh - x2)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x2 - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XHOLD
  let f = abs(v(xs.hb) - zero)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(xs.hb) - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(cb - zero)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XLIFTN
  let f = abs(v(xs.lift) - vin)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(xs.lift) - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(cb - vin)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XLIFTP
  let f = abs(v(xs.liftb) - vin)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(xs.liftb) - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(cb - vin)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XTOG
  let f = abs(x - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x - g)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(g - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XXCAS
  let f = abs(v(avdd) - nx)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(avdd) - x)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x - nx)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XXTRK
  let f = abs(v(xs.s2) - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(xs.s2) - nx)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(nx - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XXG
  let f = abs(g - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(g - x)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x - cb)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XXCT
  let f = abs(g - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(g - x)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(x - ct)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XCAS
  let f = abs(v(avdd) - y)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(avdd) - g)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(g - y)
  let bt = bt*(bt ge f) + f*(f gt bt)
  * XOFF
  let f = abs(v(xs.off) - zero)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(v(xs.off) - y)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = abs(y - zero)
  let bt = bt*(bt ge f) + f*(f gt bt)
end

* drivers and timing: each net against both rails, on which their sources sit
let lg = zero
foreach node s1 s2 gp dl1 dl2 off lb lbb hb lift liftb xof_m xl3_m xl4_m xd1_n xd1_p xl1_n hbx hbd hbdb hbe hbl xhb1_n xhb1_p xhb4_n xhb4_p
  let f = abs(v(xs.$node))
  let lg = lg*(lg ge f) + f*(f gt lg)
  let f = abs(v(avdd) - v(xs.$node))
  let lg = lg*(lg ge f) + f*(f gt lg)
end

let stress_switch_v = vecmax(sw)
let stress_boot_v = vecmax(bt)
let stress_logic_v = vecmax(lg)
let groups = vector(3)
let groups[0] = stress_switch_v
let groups[1] = stress_boot_v
let groups[2] = stress_logic_v
let stress_max_v = vecmax(groups)
print stress_switch_v stress_boot_v stress_logic_v stress_max_v
* batch mode would run the netlist's .tran again after this block
quit
.endc
