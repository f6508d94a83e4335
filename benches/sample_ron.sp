* ==== sample_ron.sp ===============================================================================
* on-resistance of one sampling gate against its input
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}

* ---- supplies and SMP ----------------------------------------------------------------------------
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 {vddl}
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2

* ---- sampler into the array ----------------------------------------------------------------------
* VREF and VCM through the bench's 50 ohm
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
* TOPP is held 1 mV above VINP, so Ron = 1 mV / I; VINN sits at VCM
VINP vinp 0 {vcm}
VT   topp vinp 1m
VINN vinn 0 {vcm}
RCM  vcms vcm 50
VCMS vcms 0 {vcm}
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
save vinp i(vt)
dc vinp 0 1.2 0.01

* range over 0..1.2 V, on the 5.85 pF cap-high load
let r = -1m/i(vt)
let ron_min_ohm = vecmin(r)
let ron_max_ohm = vecmax(r)
let dron_ohm = ron_max_ohm - ron_min_ohm
let dron_c_ns = dron_ohm*5.85e-12*1e9
* index 60 is vin = 0.6 V, the VCM of every corner
let ron_vcm_ohm = r[60]

* part that does not cancel between the halves
* Ron_even(x) = (Ron(vcm + x) + Ron(vcm - x))/2 for 0 <= x <= 0.6 V
let emin = 1e9
let emax = 0
let j = 0
while j <= 60
  let e = (r[60 + j] + r[60 - j])/2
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
.endc
