* model parameters: receiver termination
.include @header@
.include @netlist@

* bridge current into RXP, returned from RXN at the transmitter's low level
ibridge 0 rxp dc 2m
vlow rxn 0 0.1
xterm rxp rxn 0 slvs_rx_term

.control
set num_threads=1
option reltol=1e-6
op
let term_forward = (v(rxp) - v(rxn)) / 2m
echo "term_forward = $&term_forward"
alter ibridge dc = -2m
op
let term_reverse = (v(rxp) - v(rxn)) / -2m
echo "term_reverse = $&term_reverse"
.endc
.end
