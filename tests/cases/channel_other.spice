.subckt channel_other inp inn outp outn vss
R1 inp outp 1
R2 inn outn 1
.ends channel_other
