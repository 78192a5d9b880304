* cmfb_out and cmfb are apart so that the loop bench can break the common-mode loop
.subckt swecyc_core inp inn outp outn cmfb_out cmfb vbcm xp xn csp csn cfp cfn hap han hbp hbn
+ vcm ibias p1 p1b p2 p2b vdd vss
xota inp inn outp outn cmfb vbcm ibias vdd vss swecyc_ota
xcmfb outp outn cmfb_out vcm vbcm p1 p1b p2 p2b vdd vss swecyc_cmfb
xcaps xp xn csp csn cfp cfn hap han hbp hbn vss swecyc_caps
.ends swecyc_core
