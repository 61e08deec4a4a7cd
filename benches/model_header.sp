Margin-model leakage of pitram_header with its partition on VDDL, over cell rail and temperature
.include cells/pitram_header.sp

.csparam drop = {vddl_drop}

VHDD hdd 0 {vdd}
VHDL hdl 0 {vdd - vddl_drop}
VSEL sel 0 0
VSS vss 0 0
XHDR sel vvdd hdd hdl vss pitram_header

* With the default sparse solver the supply currents of this op missed the ground current by up to
* 12 nA at 27 C, against some 0.6 nA of leakage. KLU balances them to 1e-15 A.
.options klu

.control
set rails = ( 0.75 0.85 0.88 0.95 1.05 1.15 1.25 1.35 )
set temps = ( -40 27 125 )

option reltol = 1e-6
foreach celsius $temps
  option temp = {$celsius}
  foreach rail $rails
    let high = $rail + drop
    alter vhdd dc = $&high
    alter vhdl dc = $rail
    op
    let supply = -i(vhdd) - i(vhdl)
    let ground = i(vss) + i(vsel)
    let v_vvdd = v(vvdd)
    let v_gl = v(xhdr.gl)
    let v_gh = v(xhdr.gh)
    echo "header $celsius $rail $&supply $&ground $&v_vvdd $&v_gl $&v_gh"
    destroy all
  end
end
.endc

.end
