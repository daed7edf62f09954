.include alkid_squarer.sp
.include alkid_integrator.sp
.include alkid_latch.sp

.subckt alkid_core VDD VSS VBN VBP PD PDB SETTLE RST RSTB SAMPLE SAMPLEB STROBEB VG VGN VGP INT DEC
XSQ VDD VSS VBN VBP PD PDB SETTLE VG VGN VGP INT alkid_squarer
XINT VDD VSS VBP SETTLE RST RSTB SAMPLE SAMPLEB INT HOLD VR alkid_integrator
XLATCH VDD VSS STROBEB INT HOLD DEC alkid_latch
.ends alkid_core
