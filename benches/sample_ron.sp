* ==== sample_ron.sp ===============================================================================
* on-resistance of one sampling gate against its input
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}
* 61 input levels from 0 to 1.2 V, each held tlevel, after thold of hold
.param levels=61 vstep=0.02 tlevel=20n thold=100n
.csparam levels={levels} tlevel={tlevel} thold={thold} tstop={thold + levels*tlevel}

* ---- supplies and SMP ----------------------------------------------------------------------------
* A transient, not a DC sweep: the bootstrapped gate exists only once its capacitor has been charged
* in hold. SMP starts low for thold, then tracks to the end.
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 PWL(0 0 {thold} 0 {thold+0.2n} {vddl})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2

* ---- sampler into the array ----------------------------------------------------------------------
* VREF and VCM through the bench's 50 ohm
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
* VINP steps by vstep at the start of each level, with a 1 ns ramp. TOPP is held 1 mV above VINP,
* so Ron = 1 mV / I once the array has charged; VINN sits at VCM.
BINP  vinp 0 V={vstep*max(0, min(levels - 1, floor((time - thold)/tlevel) - 1 + min(1, (time - thold - tlevel*floor((time - thold)/tlevel))/1n)))}
VT    topp vinp 1m
VINN  vinn 0 {vcm}
RCM   vcms vcm 50
VCMS  vcms 0 {vcm}
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
* Trapezoidal integration rings between VT and the array at about 6 ns a period.
.option method=gear
.save i(vt)
.tran 0.5n {thold + levels*tlevel} 0 1n

.control
set num_threads=1
run

* A run that stopped early prints nothing, so that the rows fail.
let tend = time[length(time) - 1]
if tend < tstop*0.999
  echo "sample_ron: the transient stopped at $&tend s"
  quit
end

* Ron at each level, read at the end of the level on a 0.5 ns grid
linearize i(vt)
let r = vector(levels)
let k = 0
while k < levels
  let r[k] = -1m/i(vt)[(thold + (k + 0.9)*tlevel)/0.5n]
  let k = k + 1
end

* range over 0..1.2 V, on the 5.85 pF cap-high load
let ron_min_ohm = vecmin(r)
let ron_max_ohm = vecmax(r)
let dron_ohm = ron_max_ohm - ron_min_ohm
let dron_c_ns = dron_ohm*5.85e-12*1e9
* level 30 is vin = 0.6 V, the VCM of every corner
let ron_vcm_ohm = r[30]

* part that does not cancel between the halves
* Ron_even(x) = (Ron(vcm + x) + Ron(vcm - x))/2 for 0 <= x <= 0.6 V
let emin = 1e9
let emax = 0
let j = 0
while j <= 30
  let e = (r[30 + j] + r[30 - j])/2
  if e < emin
    let emin = e
  end
  if e > emax
    let emax = e
  end
  let j = j + 1
end
let dron_even_ohm = emax - emin
let dron_even_c_ns = dron_even_ohm*5.85e-12*1e9
print ron_min_ohm ron_max_ohm dron_ohm dron_c_ns ron_vcm_ohm dron_even_ohm dron_even_c_ns
* batch mode would run the netlist's .tran again after this block
quit
.endc
