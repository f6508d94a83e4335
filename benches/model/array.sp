* ==== array.sp ====================================================================================
* coupling of each bottom plate to each top plate, array alone
* ==================================================================================================

* ---- top plates ----------------------------------------------------------------------------------
* Held at VCM by sources whose current is the probe. Ccal's top plates are joined to them, as in
* test mode, and also probed apart.
VTP TOPP 0 DC {vcm} AC 0
VTN TOPN 0 DC {vcm} AC 0
VCTP CALP_TOP TOPP 0
VCTN CALN_TOP TOPN 0

* ---- bottom plates -------------------------------------------------------------------------------
* one source a net, each on VCM; the loop below drives one at a time
VBP8 BP8 0 DC {vcm} AC 0
VBP7 BP7 0 DC {vcm} AC 0
VBP6 BP6 0 DC {vcm} AC 0
VBP5 BP5 0 DC {vcm} AC 0
VBP4 BP4 0 DC {vcm} AC 0
VBP3 BP3 0 DC {vcm} AC 0
VBP2 BP2 0 DC {vcm} AC 0
VBP1 BP1 0 DC {vcm} AC 0
VBP0 BP0 0 DC {vcm} AC 0
VBN8 BN8 0 DC {vcm} AC 0
VBN7 BN7 0 DC {vcm} AC 0
VBN6 BN6 0 DC {vcm} AC 0
VBN5 BN5 0 DC {vcm} AC 0
VBN4 BN4 0 DC {vcm} AC 0
VBN3 BN3 0 DC {vcm} AC 0
VBN2 BN2 0 DC {vcm} AC 0
VBN1 BN1 0 DC {vcm} AC 0
VBN0 BN0 0 DC {vcm} AC 0
VDUMP DUMP 0 DC {vcm} AC 0
VDUMN DUMN 0 DC {vcm} AC 0
VCALP_BOT CALP_BOT 0 DC {vcm} AC 0
VCALN_BOT CALN_BOT 0 DC {vcm} AC 0

* ---- the array -----------------------------------------------------------------------------------
XA TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DUMP DUMN CALP_TOP CALN_TOP CALP_BOT CALN_BOT 0 sadc_cdac

.control
set num_threads=1
let omega = 2*pi*1e6

* ---- couplings -----------------------------------------------------------------------------------
* C = imag(I)/omega for 1 V on one bottom plate: into TOPP and TOPN through their holders (Ccal's
* current apart), each printed as "NET TOP farads"
foreach net bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dump dumn calp_bot caln_bot
  alter v$net acmag = 1
  ac lin 1 1e6 1e6
  let c = imag(i(vtp))/omega
  echo "$net topp $&c"
  let c = imag(i(vtn))/omega
  echo "$net topn $&c"
  let c = imag(i(vctp))/omega
  echo "$net calp_top $&c"
  let c = imag(i(vctn))/omega
  echo "$net caln_top $&c"
  alter v$net acmag = 0
end
.endc
