* ------------------------------------------------------------------------------
* bpf_section.spice : second-order OTA-C band-pass section
* ------------------------------------------------------------------------------

* The core holds the biquad, and its two node pairs each get a common-mode
* loop here, so the loop benches can open a loop at the cmfb inputs.

.subckt bpf_section inp inn outp outn vcm ibf ibg ibw vdd vss

Xcore inp inn outp outn intp intn vctlo vctli ibf ibg ibw vdd vss bpf_core

* common-mode loops
Xcmo outp outn vcm vctlo ibf vdd vss cmfb
Xcmi intp intn vcm vctli ibf vdd vss cmfb

.ends bpf_section
