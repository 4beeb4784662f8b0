* loopfilter
.subckt loopfilter vdd vss vctrl preset
.ends loopfilter
