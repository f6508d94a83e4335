* ==== sample_body.sp ==============================================================================
* forward bias of the sampler's body junctions, full-swing inputs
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
* Each side swaps between vlow and vhigh right after every sampling edge, so that each tracking
* phase starts with the plate a full swing from the new input.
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
.save v(avdd) v(vref) v(vinp) v(vinn) v(topp) v(topn) v(xs.gnp) v(xs.gnn)
+ v(xs.xbp_ct) v(xs.xbp_cb) v(xs.xbp_x) v(xs.xbp_nx) v(xs.xbp_y) v(xs.xbn_ct) v(xs.xbn_cb) v(xs.xbn_x) v(xs.xbn_nx) v(xs.xbn_y)
+ v(xs.xbp_gh) v(xs.xbp_x2) v(xs.xbp_nx2) v(xs.xbn_gh) v(xs.xbn_x2) v(xs.xbn_nx2)
+ v(xs.s1) v(xs.s2) v(xs.gp) v(xs.dl1) v(xs.dl2) v(xs.off) v(xs.lb) v(xs.lbb) v(xs.hb) v(xs.lift)
+ v(xs.liftb) v(xs.xof_m) v(xs.xl3_m) v(xs.xl4_m)
+ v(xs.xd1_n) v(xs.xd1_p) v(xs.xl1_n) v(xs.hbx) v(xs.hbd) v(xs.hbdb) v(xs.hbe) v(xs.hbl)
+ v(xs.xhb1_n) v(xs.xhb1_p) v(xs.xhb4_n) v(xs.xhb4_p)
* The figure is a peak, read at the simulator's own points. At ff_1v98_85C, this bench's worst
* corner, reltol 1e-5 with a 20 ps largest step and 1e-6 with 5 ps gave 0.2198 and 0.2200 V against
* 0.2227 V at this setting: 2.7 mV apart, under the 5 mV that a finer setting may move it.
.tran 0.1n {(frames + 1)*tframe} 0 0.5n

.control
set num_threads=1
run

* A run that stopped early prints nothing, so that the rows fail.
let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "sample_body: the transient stopped at $&tend s"
  quit
end

* Each group's figure is its junctions' largest forward bias over the record, in V (negative while
* every junction stays reverse-biased): n+ to the substrate, p+ to its n-well, n-well to the
* substrate. The helper line keeps the larger of f and the running max.
let zero = 0*v(avdd)

* switches: the NMOS in the substrate, the PMOS in its well on VREF
let sw = zero - 10
foreach side p n
  let f = zero - v(vin$side)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = zero - v(top$side)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = v(vin$side) - v(vref)
  let sw = sw*(sw ge f) + f*(f gt sw)
  let f = v(top$side) - v(vref)
  let sw = sw*(sw ge f) + f*(f gt sw)
end

* bootstraps: the NMOS in the substrate, the PMOS in wells on CT (and the lift PMOS on AVDD)
let bt = zero - 10
foreach side p n
  let ct = v(xs.xb{$side}_ct)
  let cb = v(xs.xb{$side}_cb)
  let x = v(xs.xb{$side}_x)
  let y = v(xs.xb{$side}_y)
  let nx = v(xs.xb{$side}_nx)
  let g = v(xs.gn{$side})
  let gh = v(xs.xb{$side}_gh)
  let x2 = v(xs.xb{$side}_x2)
  let nx2 = v(xs.xb{$side}_nx2)
  let f = zero - gh
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - x2
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - nx2
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = gh - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = x2 - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - cb
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - x
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - y
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - nx
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - g
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = v(avdd) - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = g - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = x - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = zero - ct
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = cb - v(avdd)
  let bt = bt*(bt ge f) + f*(f gt bt)
  let f = v(vin$side) - v(avdd)
  let bt = bt*(bt ge f) + f*(f gt bt)
end

* drivers and timing on AVDD and VSS; the NORs' inner nodes join PMOS only
let lg = zero - 10
foreach node s1 s2 gp dl1 dl2 off lb lbb hb lift liftb xof_m xl3_m xl4_m xd1_p hbx hbd hbdb hbe hbl xhb1_p xhb4_p
  let f = v(xs.$node) - v(avdd)
  let lg = lg*(lg ge f) + f*(f gt lg)
end
foreach node s1 s2 gp dl1 dl2 off lb lbb hb lift liftb xd1_n xl1_n hbx hbd hbdb hbe hbl xhb1_n xhb4_n
  let f = zero - v(xs.$node)
  let lg = lg*(lg ge f) + f*(f gt lg)
end

let switch_forward_v = vecmax(sw)
let boot_forward_v = vecmax(bt)
let logic_forward_v = vecmax(lg)
let groups = vector(3)
let groups[0] = switch_forward_v
let groups[1] = boot_forward_v
let groups[2] = logic_forward_v
let body_forward_v = vecmax(groups)
print switch_forward_v boot_forward_v logic_forward_v body_forward_v
* batch mode would run the netlist's .tran again after this block
quit
.endc
