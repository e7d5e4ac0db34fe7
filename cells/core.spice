* Amplifier core
.subckt core inp inn out sense vref vpr vpn vbp ibias pd pdb vdda vss
xota inp inn out vref vbp vcp pd pdb vdda vss ota
xbias ibias vbp vcp vref vpr sense vpn pd pdb vdda vss bias_bank
.ends
