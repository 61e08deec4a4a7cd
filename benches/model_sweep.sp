Margin-model sweep of pitram_bitcell over cell rail and temperature, read and hold butterflies and leakage
.include cells/pitram_bitcell.sp

.csparam drop = {vddl_drop}

* The rail, wordline and bitline sources are altered at every point of the grid.
VCELL vcell 0 {vdd - vddl_drop}
VBIT bit 0 {vdd}
VWL wl 0 0
VSS vss 0 0
XDUT bit bit wl vcell bit vss pitram_bitcell

* LOOP BREAKERS
* As in the SNM benches, a 1 mohm resistor forces a storage node and 1 Tohm releases it.
VFQ fq 0 0
RFQ fq xdut.q 1m
VFQB fqb 0 0
RFQB fqb xdut.qb 1T

* The leakage points hold Q at 0 V through its 1 mohm breaker. A nodeset alone let the operating point
* settle in the other state for one mismatch draw of a cell with a cell ratio of 1 (sf, 1.35 V).
.nodeset v(xdut.q)=0 v(xdut.qb)=0.75

.control
set rails = ( 0.75 0.85 0.88 0.95 1.05 1.15 1.25 1.35 )
set temps = ( -40 27 125 )
* A 4 mV step moved every SNM figure of the model bench by at most 0.3 mV from the 2 mV step at all five
* corners, in about 0.6 of the CPU (doc/design_notes.rst, run time of the planted faults).
set step = 4m

* READ AND HOLD BUTTERFLIES
* Wordline 1 (on the rail) gives the read butterfly, wordline 0 the hold one.
foreach celsius $temps
  option temp = {$celsius}
  foreach rail $rails
    let high = $rail + drop
    alter vcell dc = $rail
    alter vbit dc = $&high
    foreach wordline 1 0
      let v_wl = $wordline * $rail
      alter vwl dc = $&v_wl
      alter rfq 1m
      alter rfqb 1T
      dc vfq 0 $rail $step
      wrdata wl{$wordline}-q-{$celsius}-{$rail}.txt v(xdut.qb)
      alter rfq 1T
      alter rfqb 1m
      dc vfqb 0 $rail $step
      wrdata wl{$wordline}-qb-{$celsius}-{$rail}.txt v(xdut.q)
      destroy all
    end
  end
end

* CELL LEAKAGE
* The op at the default reltol leaves QB up to a millivolt off the rail, which moves the leakage by a
* few per cent, so the leakage points run at a tight reltol after every butterfly is done.
* The released breaker's source sits at QB's own level, so no current flows through the 1 Tohm.
option reltol = 1e-6
alter vwl dc = 0
alter rfq 1m
alter rfqb 1T
foreach celsius $temps
  option temp = {$celsius}
  foreach rail $rails
    let high = $rail + drop
    alter vcell dc = $rail
    alter vbit dc = $&high
    alter vfqb dc = $rail
    op
    let supply = -i(vcell) - i(vbit)
    let ground = i(vss) + i(vwl) + i(vfq) + i(vfqb)
    let v_q = v(xdut.q)
    let v_qb = v(xdut.qb)
    echo "cell $celsius $rail $&supply $&ground $&v_q $&v_qb"
    destroy all
  end
end

source model_header.sp
.endc

.end
