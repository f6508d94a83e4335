* ==== comp.sp =====================================================================================
* comparator: offset by bisection, noise estimate from .noise
* ==================================================================================================

* ngspice has no periodic noise analysis and its devices are silent in transient: the noise is
* taken at a stable operating point of the integration phase, over the bandwidth 1/(2*t_int) of an
* integration that lasts t_int, which a transient in this deck measures.

* ---- sources -------------------------------------------------------------------------------------
.param cvdd={vdd} vddl={vdd}
VCVDD CVDD 0 {cvdd}
VVDDL VDDL 0 {vddl}
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- integration-phase point ---------------------------------------------------------------------
* Tail on (TAILG at VSS) and every reset switch on (RSTG at CVDD): the latch is inactive. The reset
* switches' own noise counts although they are off while the comparator integrates, so the
* estimate reads high.
VINP INP 0 DC {vcm} AC 1
VINN INN 0 DC {vcm}
XN INP INN 0 CVDD DP DN QP QN CVDD 0 sadc_comp_core

* ---- strobed comparator --------------------------------------------------------------------------
* one strobe at 5 ns, from 4.8 pF top plates through 50 ohm; the sources' levels are altered by the
* offset search
VCLK CLK_SRC 0 PULSE(0 {vddl} 5n 0.2n 0.2n 31n 62.5n)
XBCK CLK_SRC 0 0 VDDL VDDL CLK sky130_fd_sc_hd__buf_2
CTP TP 0 4.8p
CTN TN 0 4.8p
RTP TP_SRC TP 50
RTN TN_SRC TN 50
VTP TP_SRC 0 {vcm+0.117m}
VTN TN_SRC 0 {vcm-0.117m}
XT TP TN CLK OP ON CVDD 0 sadc_comp
XBO OP 0 0 VDDL VDDL OPB sky130_fd_sc_hd__buf_1
CBO OPB 0 2f

* ---- analysis ------------------------------------------------------------------------------------
* gear: a trapezoidal step hit 'timestep too small' at the clock's falling edge in this deck
.option method=gear

.control
set num_threads=1

* ---- integration time ----------------------------------------------------------------------------
* CKB falling through CVDD/2 (tail on) to QP rising through 0.1 V (regeneration), at +0.1 LSB
tran 5p 20n
let half = v(cvdd)[0]/2
let vcm_v = v(vcm_src)[0]
meas tran t_ckb WHEN v(xt.ckb)=$&half FALL=1
meas tran t_qp WHEN v(xt.qp)=0.1 RISE=1
let t_int = t_qp - t_ckb
let fstop = 1/(2*t_int)
echo "t_int = $&t_int"
set fstop = "$&fstop"
set half = "$&half"
set vcm_v = "$&vcm_v"

* ---- noise ---------------------------------------------------------------------------------------
op
ac lin 1 1e6 1e6
let gain = real(v(dp)-v(dn))
echo "noise_gain = $&gain"
noise v(dp,dn) vinp dec 40 1e3 $fstop
let vn = inoise_total
echo "noise_v = $&vn"

* ---- offset --------------------------------------------------------------------------------------
* Bisection on TP - TN over +-30 mV: OPB high 6 ns after the strobe means TP counted above TN. The
* first two steps try the ends, and every step's decision is printed, so that a search whose ends
* do not bracket the threshold is refused. Values cross analyses as shell variables, because each
* analysis makes a new plot.
set lo = -0.03
set hi = 0.03
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vd = ($lo + $hi)/2
  if $step = 0
    let vd = $lo
  end
  if $step = 1
    let vd = $hi
  end
  let vp = $vcm_v + vd/2
  let vn = $vcm_v - vd/2
  set vd = "$&vd"
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  tran 20p 12n
  meas tran out find v(opb) at=11n
  echo "offset_step $vd $&out"
  if $step > 1
    if out > $half
      set hi = $vd
    else
      set lo = $vd
    end
  end
end
let vos = ($lo + $hi)/2
echo "offset_v = $&vos"
.endc
