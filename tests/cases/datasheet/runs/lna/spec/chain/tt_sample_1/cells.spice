* The cells of bench sp
* sloop_core, extracted by Magic
.subckt sloop_core a b
.ends
* bias
.subckt bias a b
.ends
