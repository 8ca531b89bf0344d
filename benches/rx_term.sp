* rx_term: receiver termination resistance

* bridge current into RXP, returned from RXN at the transmitter's low level
ibridge 0 rxp dc 2m
vlow rxn 0 0.1

xdut rxp rxn 0 slvs_rx_term

.control
set num_threads=1

* measure both polarities of the 2 mA bridge current
foreach polarity 1 -1
  alter ibridge dc = $polarity * 2m
  op
  let term = (v(rxp) - v(rxn)) / ($polarity * 2m)
  let share = (v(rxp) - v(xdut.midp)) / (v(rxp) - v(xdut.ctap)) * 100
  echo "term_ohm = $&term"
  echo "rsil_share_pct = $&share"
end
.endc
.end
