Output latch delay from the sense amplifier's falling output to Q, in both directions
.include cells/pitram_sa.sp
.include cells/pitram_dout.sp

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd - vddl_drop}

* BITLINES
* 20 fF behind 1 kohm, 200 mV apart. The first read has BL high, so OUTB falls and Q rises. The second
* has BLB high, so OUT falls and Q falls. The split changes while SAE is low.
VBL bl_src 0 pwl(0 {vdd} 2.2n {vdd} 2.3n {vdd - 0.2})
VBLB blb_src 0 pwl(0 {vdd - 0.2} 2.2n {vdd - 0.2} 2.3n {vdd})
RBL bl_src bl 1k
RBLB blb_src blb 1k
CBL bl 0 20f
CBLB blb 0 20f

* STROBES
VSAE sae_src 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3.5n 0 3.55n {vdd} 4.5n {vdd} 4.55n 0)
XBSAE sae sae_src vdd 0 sg13g2_buf_2
XBGUARD guard 0 vdd 0 sg13g2_buf_2
XBDEXP dexp 0 vdd 0 sg13g2_buf_2

XSA bl blb sae guard dexp out outb vdd 0 pitram_sa
XDOUT out outb q done vdd 0 pitram_dout

* LOADS
* Q as in the macro's read benches, DONE into the control block's end-of-access multiplexer.
XQLOAD qload q vdd 0 sg13g2_inv_2
CQ q 0 10f
XDONELOAD ends done 0 0 vdd 0 sg13g2_mux2_1

* Q starts low.
.ic v(xdout.qset)=0 v(xdout.qrst)={vdd}

.option method=gear reltol=1e-4
.save v(vdd) v(out) v(outb) v(q) v(done)

.control
tran 2p 6n
let half = v(vdd)[0] / 2

* DELAYS
meas tran t_outb when v(outb)=$&half fall=1
meas tran t_rise when v(q)=$&half rise=1
meas tran t_out when v(out)=$&half fall=1
meas tran t_fall when v(q)=$&half fall=1 from=$&t_out
let delay_ns = 1e9 * (t_fall - t_out)
let delay_rise_ns = 1e9 * (t_rise - t_outb)
print delay_ns delay_rise_ns

* STATES
* Q must hold each answer until the next read.
meas tran q_high find v(q) at=3.4n
meas tran q_low find v(q) at=6n
let q_error_mv = 1000 * (abs(q_high - v(vdd)[0]) + abs(q_low))
print q_error_mv
.endc
.end
