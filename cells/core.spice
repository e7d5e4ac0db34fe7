* Amplifier core
.subckt core inp inn out vref ibias pd pdb vdda vss
xota inp inn out vref vbp vcp pd pdb vdda vss ota
xbias ibias vbp vcp pd pdb vdda vss bias_bank
.ends
