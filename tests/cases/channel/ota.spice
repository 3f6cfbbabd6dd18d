* ---------------------------------------------------------------------------
* ota.spice  Ideal transconductor, for the followers of the cres bench
* ---------------------------------------------------------------------------

.subckt ota INP INN OUT VB VDD VSS
Gout VSS OUT INP INN 1e-6
.ends ota
