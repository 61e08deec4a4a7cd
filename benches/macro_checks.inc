* CALIBRATION LENGTH
* Edge n after the reset release is at 5 + 10 n ns, and CAL_DONE follows its edge by under 1 ns. A run in
* which CAL_DONE never rises reports its own length.
let done_high = v(cal_done) gt vhalf
if vecmax(done_high) gt 0
  meas tran t_cal_done when v(cal_done)=$&vhalf rise=1
  let cal_cycles = floor((t_cal_done - 5n) / 10n)
else
  let cal_cycles = floor(t_stop / 10n)
end
print cal_cycles

* RAILS
meas tran rail0_v find v(rail0) at=$&t_first_check
meas tran rail1_v find v(rail1) at=$&t_first_check
meas tran rail2_v find v(rail2) at=$&t_first_check
meas tran rail3_v find v(rail3) at=$&t_first_check
meas tran vvdd0_v find v(xdut.xcore.vvdd0) at=$&t_first_check
meas tran vvdd1_v find v(xdut.xcore.vvdd1) at=$&t_first_check
meas tran vvdd2_v find v(xdut.xcore.vvdd2) at=$&t_first_check
meas tran vvdd3_v find v(xdut.xcore.vvdd3) at=$&t_first_check
let t_accesses = t_first_check - 10n
meas tran vvdd0_low min v(xdut.xcore.vvdd0) from=$&t_accesses to=$&t_stop
meas tran vvdd1_low min v(xdut.xcore.vvdd1) from=$&t_accesses to=$&t_stop
meas tran vvdd2_low min v(xdut.xcore.vvdd2) from=$&t_accesses to=$&t_stop
meas tran vvdd3_low min v(xdut.xcore.vvdd3) from=$&t_accesses to=$&t_stop

* WORDS READ
* Q is taken as a 16-bit number at each check and compared with the expected word. The first
* calibration_checks reads return the last calibration pattern, the rest the words written from the pins.
let qword = (v(q0) gt vhalf) + 2 * (v(q1) gt vhalf) + 4 * (v(q2) gt vhalf) + 8 * (v(q3) gt vhalf)
let qword = qword + 16 * (v(q4) gt vhalf) + 32 * (v(q5) gt vhalf) + 64 * (v(q6) gt vhalf)
let qword = qword + 128 * (v(q7) gt vhalf) + 256 * (v(q8) gt vhalf) + 512 * (v(q9) gt vhalf)
let qword = qword + 1024 * (v(q10) gt vhalf) + 2048 * (v(q11) gt vhalf) + 4096 * (v(q12) gt vhalf)
let qword = qword + 8192 * (v(q13) gt vhalf) + 16384 * (v(q14) gt vhalf) + 32768 * (v(q15) gt vhalf)
let wrong = abs(qword - v(expected)) gt 0.5
let read_errors = 0
let errors = 0
let check = 0
while check lt checks
  let t_check = t_first_check + check * 10n
  meas tran word_wrong find wrong at=$&t_check
  if check lt calibration_checks
    let read_errors = read_errors + word_wrong
  else
    let errors = errors + word_wrong
  end
  let check = check + 1
end
if vecmax(done_high) eq 0
  let read_errors = calibration_checks
  let errors = checks - calibration_checks
end
print read_errors
print errors
