* ==== sampler.sp ==================================================================================
* sampler: on-resistance, and leakage in hold
* ==================================================================================================

.param avdd={vdd} vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS  vcms 0 {vcm}
RCM   vcms vcm 50

* ---- on-resistance -------------------------------------------------------------------------------
* A transient, not a DC sweep: the bootstrapped NMOS gate exists only once its capacitor has been
* charged in hold. SMP is low for thold, then the sampler tracks while VINR steps by vstep every
* tlevel with a 1 ns ramp; TOPR is held 1 mV above VINR, so Ron = 1 mV / I at the end of a level.
.param levels=61 vstep=0.02 tlevel=20n thold=100n
.csparam levels={levels} tlevel={tlevel} thold={thold} vstep={vstep} tstop={thold + levels*tlevel}
VSMPR smpri 0 PWL(0 0 {thold} 0 {thold+0.2n} {vddl})
XBR   smpri 0 0 vddl vddl smpr sky130_fd_sc_hd__buf_2
BINR  vinr 0 V={vstep*max(0, min(levels - 1, floor((time - thold)/tlevel) - 1 + min(1, (time - thold - tlevel*floor((time - thold)/tlevel))/1n)))}
VTR   topr vinr 1m
XR vinr vcm topr toprn smpr avdd vref 0 sadc_sample
* the other plate of the sampler, not driven here
CBRN  toprn 0 2.9p
RBRN  toprn vcm 1G

* ---- leakage in hold -----------------------------------------------------------------------------
* a second sampler open, its TOPP held at VTL: the current of VTL is the leak into the plate
VSMPL smpli 0 0
XBL   smpli 0 0 vddl vddl smpl sky130_fd_sc_hd__buf_2
VINL  vinl 0 {vcm}
VTL   topl 0 {vcm}
XL vinl vcm topl topln smpl avdd vref 0 sadc_sample
RBLN topln vcm 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- on-resistance against the input -------------------------------------------------------------
* Gear integration: the trapezoidal rule rings between VTR and the switch at about 6 ns a period.
option method=gear
save i(vtr)
tran 0.5n $&tstop 0 1n
let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "sampler: the on-resistance transient stopped at $&tend s"
  quit
end
linearize i(vtr)
let vin = vector(levels)*vstep
let ron = vector(levels)
let k = 0
while k < levels
  let ron[k] = -1m/i(vtr)[(thold + (k + 0.9)*tlevel)/0.5n]
  let k = k + 1
end
* wrdata writes a vector against the plot's scale: a plot of its own keeps the input as the scale
set ronplot = $curplot
setplot new
let vin = {$ronplot}.vin
let ron = {$ronplot}.ron
setscale vin
wrdata model_ron.txt ron
option method=trap

* ---- leakage against the input and the plate -----------------------------------------------------
* The 13 x 13 grid of the table and no other point. Under signoff's HSPICE compatibility each point
* of a dc sweep starts from the junctions' initial guess, not from the point before, and most of
* them then need gmin stepping: the plate swept against ground (169 points) in place of against the
* input (325, half of them outside the table) took 9 s in place of 16 s at ff_1v98_85C, with every
* current within 0.3 fA of the old sweep's at ff and at ss_1v62_m40C.
save all
dc vtl 0 1.2 0.1 vinl 0 1.2 0.1
let leak = i(vtl)
wrdata model_leak.txt v(vinl) v(topl) leak
.endc
