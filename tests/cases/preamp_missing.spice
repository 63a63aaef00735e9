* no cell named preamp
.subckt preamp_other vdd vss inp inn vref ibias out
rsupply vdd vss 43421
.ends preamp_other
