* sample_ron: on-resistance of one sampling transmission gate against its input (review R2)
*
* The sampler sadc_sample in track (SMP high from a kit sky130_fd_sc_hd__buf_2 on VDDL, its own gate drivers on
* AVDD), loaded by the array sadc_cdac (bottom plates on VCM: 5.85 pF a side at cap high). VINP is swept from
* 0 to 1.2 V by .dc with TOPP held 1 mV above it, so Ron = 1 mV / I; VINN sits at {vcm}.
* Figures: ron_min_ohm, ron_max_ohm, dron_ohm (max - min over 0..1.2 V) and dron_c_ns = dron * 5.85 pF
* (R2: <= 0.4 ns at every corner), ron_vcm_ohm (at vin = {vcm}); and, for a differential input
* vin = vcm +- x, the part of Ron that does not cancel between the halves, Ron_even(x) =
* (Ron(vcm + x) + Ron(vcm - x))/2 for 0 <= x <= 0.6 V: dron_even_ohm (its range) and dron_even_c_ns.
.param vddl={vdd}

VAV avdd 0 {vdd}
VDL vddl 0 {vddl}
VSMPI smpi 0 {vddl}
XBS smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
VINP vinp 0 {vcm}
VT topp vinp 1m
VINN vinn 0 {vcm}
RCM vcms vcm 50
VCMS vcms 0 {vcm}
XS vinp vinn topp topn smp avdd 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

.control
set num_threads=1
save vinp i(vt)
dc vinp 0 1.2 0.01
* VT drives 1 mV from TOPP into VINP through the switch: its branch current is minus the switch current
let r = -1m/i(vt)
let ron_min_ohm = vecmin(r)
let ron_max_ohm = vecmax(r)
let dron_ohm = ron_max_ohm - ron_min_ohm
let dron_c_ns = dron_ohm*5.85e-12*1e9
* index 60 is vin = 0.6 V (10 mV steps from 0), the vcm of every corner
let ron_vcm_ohm = r[60]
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
