* ==== array_cal.sp ================================================================================
* weights of the extracted array and its Ccal step in LSB
* ==================================================================================================

* ---- plate sources -------------------------------------------------------------------------------
* Each plate sits at VCM and steps once to VREF through 50 ohm, in its own 30 ns slot; the charge
* that the held top plate takes in that slot is the plate's weight.
.param t0=10n slot=30n
Vbp8 s_bp8 0 PWL(0 {vcm} {t0+0*slot} {vcm} {t0+0*slot+1n} {vref})
Rbp8 s_bp8 BP8 50
Vbp7 s_bp7 0 PWL(0 {vcm} {t0+1*slot} {vcm} {t0+1*slot+1n} {vref})
Rbp7 s_bp7 BP7 50
Vbp6 s_bp6 0 PWL(0 {vcm} {t0+2*slot} {vcm} {t0+2*slot+1n} {vref})
Rbp6 s_bp6 BP6 50
Vbp5 s_bp5 0 PWL(0 {vcm} {t0+3*slot} {vcm} {t0+3*slot+1n} {vref})
Rbp5 s_bp5 BP5 50
Vbp4 s_bp4 0 PWL(0 {vcm} {t0+4*slot} {vcm} {t0+4*slot+1n} {vref})
Rbp4 s_bp4 BP4 50
Vbp3 s_bp3 0 PWL(0 {vcm} {t0+5*slot} {vcm} {t0+5*slot+1n} {vref})
Rbp3 s_bp3 BP3 50
Vbp2 s_bp2 0 PWL(0 {vcm} {t0+6*slot} {vcm} {t0+6*slot+1n} {vref})
Rbp2 s_bp2 BP2 50
Vbp1 s_bp1 0 PWL(0 {vcm} {t0+7*slot} {vcm} {t0+7*slot+1n} {vref})
Rbp1 s_bp1 BP1 50
Vbp0 s_bp0 0 PWL(0 {vcm} {t0+8*slot} {vcm} {t0+8*slot+1n} {vref})
Rbp0 s_bp0 BP0 50
Vdump s_dump 0 PWL(0 {vcm} {t0+9*slot} {vcm} {t0+9*slot+1n} {vref})
Rdump s_dump DUMP 50
Vcalp_bot s_calp_bot 0 PWL(0 {vcm} {t0+10*slot} {vcm} {t0+10*slot+1n} {vref})
Rcalp_bot s_calp_bot CALP_BOT 50
Vtopp s_topp 0 PWL(0 {vcm} {t0+11*slot} {vcm} {t0+11*slot+1n} {vref})
Rtopp s_topp TOPP 50
Vcalp_top s_calp_top 0 PWL(0 {vcm} {t0+12*slot} {vcm} {t0+12*slot+1n} {vref})
Rcalp_top s_calp_top CALP_TOP 50
Vbn8 s_bn8 0 PWL(0 {vcm} {t0+13*slot} {vcm} {t0+13*slot+1n} {vref})
Rbn8 s_bn8 BN8 50
Vbn7 s_bn7 0 PWL(0 {vcm} {t0+14*slot} {vcm} {t0+14*slot+1n} {vref})
Rbn7 s_bn7 BN7 50
Vbn6 s_bn6 0 PWL(0 {vcm} {t0+15*slot} {vcm} {t0+15*slot+1n} {vref})
Rbn6 s_bn6 BN6 50
Vbn5 s_bn5 0 PWL(0 {vcm} {t0+16*slot} {vcm} {t0+16*slot+1n} {vref})
Rbn5 s_bn5 BN5 50
Vbn4 s_bn4 0 PWL(0 {vcm} {t0+17*slot} {vcm} {t0+17*slot+1n} {vref})
Rbn4 s_bn4 BN4 50
Vbn3 s_bn3 0 PWL(0 {vcm} {t0+18*slot} {vcm} {t0+18*slot+1n} {vref})
Rbn3 s_bn3 BN3 50
Vbn2 s_bn2 0 PWL(0 {vcm} {t0+19*slot} {vcm} {t0+19*slot+1n} {vref})
Rbn2 s_bn2 BN2 50
Vbn1 s_bn1 0 PWL(0 {vcm} {t0+20*slot} {vcm} {t0+20*slot+1n} {vref})
Rbn1 s_bn1 BN1 50
Vbn0 s_bn0 0 PWL(0 {vcm} {t0+21*slot} {vcm} {t0+21*slot+1n} {vref})
Rbn0 s_bn0 BN0 50
Vdumn s_dumn 0 PWL(0 {vcm} {t0+22*slot} {vcm} {t0+22*slot+1n} {vref})
Rdumn s_dumn DUMN 50
Vcaln_bot s_caln_bot 0 PWL(0 {vcm} {t0+23*slot} {vcm} {t0+23*slot+1n} {vref})
Rcaln_bot s_caln_bot CALN_BOT 50
Vtopn s_topn 0 PWL(0 {vcm} {t0+24*slot} {vcm} {t0+24*slot+1n} {vref})
Rtopn s_topn TOPN 50
Vcaln_top s_caln_top 0 PWL(0 {vcm} {t0+25*slot} {vcm} {t0+25*slot+1n} {vref})
Rcaln_top s_caln_top CALN_TOP 50

* ---- array ---------------------------------------------------------------------------------------
XA TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 DUMP DUMN CALP_TOP CALN_TOP CALP_BOT CALN_BOT 0 sadc_cdac

.control
set num_threads=1
save s_bp8 i(vtopp) i(vtopn) i(vcalp_top) i(vcaln_top)
tran 0.1n 790n
meas tran v_low find v(s_bp8) at=5n
meas tran v_high find v(s_bp8) at=785n
let dv = v_high - v_low

* half P: bit and dummy weights, Ccal, then the totals of the two top plates
meas tran q_bp8 integ i(vtopp) from=8n to=38n
meas tran q_bp7 integ i(vtopp) from=38n to=68n
meas tran q_bp6 integ i(vtopp) from=68n to=98n
meas tran q_bp5 integ i(vtopp) from=98n to=128n
meas tran q_bp4 integ i(vtopp) from=128n to=158n
meas tran q_bp3 integ i(vtopp) from=158n to=188n
meas tran q_bp2 integ i(vtopp) from=188n to=218n
meas tran q_bp1 integ i(vtopp) from=218n to=248n
meas tran q_bp0 integ i(vtopp) from=248n to=278n
meas tran q_dump integ i(vtopp) from=278n to=308n
meas tran q_calp_bot integ i(vcalp_top) from=308n to=338n
meas tran q_topp integ i(vtopp) from=338n to=368n
meas tran q_calp_top integ i(vcalp_top) from=368n to=398n

* half N: bit and dummy weights, Ccal, then the totals of the two top plates
meas tran q_bn8 integ i(vtopn) from=398n to=428n
meas tran q_bn7 integ i(vtopn) from=428n to=458n
meas tran q_bn6 integ i(vtopn) from=458n to=488n
meas tran q_bn5 integ i(vtopn) from=488n to=518n
meas tran q_bn4 integ i(vtopn) from=518n to=548n
meas tran q_bn3 integ i(vtopn) from=548n to=578n
meas tran q_bn2 integ i(vtopn) from=578n to=608n
meas tran q_bn1 integ i(vtopn) from=608n to=638n
meas tran q_bn0 integ i(vtopn) from=638n to=668n
meas tran q_dumn integ i(vtopn) from=668n to=698n
meas tran q_caln_bot integ i(vcaln_top) from=698n to=728n
meas tran q_topn integ i(vtopn) from=728n to=758n
meas tran q_caln_top integ i(vcaln_top) from=758n to=788n

* A rising plate pushes charge into the held top plate's source; a rising top plate draws it.
let sum_p = q_bp8 + q_bp7 + q_bp6 + q_bp5 + q_bp4
let sum_p = sum_p + q_bp3 + q_bp2 + q_bp1 + q_bp0
let lsb_p = sum_p/511
let bit8_p_lsb = q_bp8/(lsb_p*256)
let bit7_p_lsb = q_bp7/(lsb_p*128)
let bit6_p_lsb = q_bp6/(lsb_p*64)
let bit5_p_lsb = q_bp5/(lsb_p*32)
let bit4_p_lsb = q_bp4/(lsb_p*16)
let bit3_p_lsb = q_bp3/(lsb_p*8)
let bit2_p_lsb = q_bp2/(lsb_p*4)
let bit1_p_lsb = q_bp1/(lsb_p*2)
let bit0_p_lsb = q_bp0/(lsb_p*1)
let dum_p_lsb = q_dump/lsb_p
let lsb_p_ff = 1e15*lsb_p/dv
let c_topp_ff = -1e15*q_topp/dv
let c_calp_top_ff = -1e15*q_calp_top/dv
let p_p_lsb = (-q_topp - sum_p - q_dump)/lsb_p
let step_lsb = q_calp_bot/lsb_p
print bit8_p_lsb bit7_p_lsb bit6_p_lsb bit5_p_lsb bit4_p_lsb
print bit3_p_lsb bit2_p_lsb bit1_p_lsb bit0_p_lsb dum_p_lsb
print lsb_p_ff c_topp_ff c_calp_top_ff p_p_lsb step_lsb

let sum_n = q_bn8 + q_bn7 + q_bn6 + q_bn5 + q_bn4
let sum_n = sum_n + q_bn3 + q_bn2 + q_bn1 + q_bn0
let lsb_n = sum_n/511
let bit8_n_lsb = q_bn8/(lsb_n*256)
let bit7_n_lsb = q_bn7/(lsb_n*128)
let bit6_n_lsb = q_bn6/(lsb_n*64)
let bit5_n_lsb = q_bn5/(lsb_n*32)
let bit4_n_lsb = q_bn4/(lsb_n*16)
let bit3_n_lsb = q_bn3/(lsb_n*8)
let bit2_n_lsb = q_bn2/(lsb_n*4)
let bit1_n_lsb = q_bn1/(lsb_n*2)
let bit0_n_lsb = q_bn0/(lsb_n*1)
let dum_n_lsb = q_dumn/lsb_n
let lsb_n_ff = 1e15*lsb_n/dv
let c_topn_ff = -1e15*q_topn/dv
let c_caln_top_ff = -1e15*q_caln_top/dv
let p_n_lsb = (-q_topn - sum_n - q_dumn)/lsb_n
let step_lsb = q_caln_bot/lsb_n
print bit8_n_lsb bit7_n_lsb bit6_n_lsb bit5_n_lsb bit4_n_lsb
print bit3_n_lsb bit2_n_lsb bit1_n_lsb bit0_n_lsb dum_n_lsb
print lsb_n_ff c_topn_ff c_caln_top_ff p_n_lsb step_lsb

.endc

.end
