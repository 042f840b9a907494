.subckt sloop_core in fb z zg out rep vbp vdd vss
xcore in fb y vbp vdd vss lna_core
xbuf y z zg out vbp vdd vss buffer
xrep rep vbp vdd vss replica
.ends sloop_core
