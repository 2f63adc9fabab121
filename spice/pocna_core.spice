* pocna_core.spice
*------------------------------------------------------------------------------
* pocna_core.spice: OTA, CMFB, pseudo-resistors and capacitor array
*------------------------------------------------------------------------------
* Side P runs from INP through C1 to XP, the OTA's positive input, and feeds
* back from OUTN. Side N mirrors it, so OUTP - OUTN = +115 (INP - INN).

.subckt pocna_core VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBNC VPR FSB

*---- Amplifier ----------------------------------------------------------------
xota   VDD VSS XP XN OUTP OUTN VBP VBPC VBNC VCMFB  pocna_ota
xcmfb  VDD VSS OUTP OUTN VCM VBP VCMFB              pocna_cmfb

*---- Capacitor array ----------------------------------------------------------
xcap   INP INN XP XN TP TN OUTP OUTN VCM            pocna_caparray

*---- Pseudo-resistors with fast-settle switches -------------------------------
xrfp   XP OUTN VPR FSB VCM                          pocna_pseudores
xrfn   XN OUTP VPR FSB VCM                          pocna_pseudores
xrtp   TP VCM  VPR FSB VCM                          pocna_pseudores
xrtn   TN VCM  VPR FSB VCM                          pocna_pseudores

.ends pocna_core
