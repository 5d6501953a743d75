* C_S small-signal capacitance at bias points, for the test of the C_S sizing study

* The test writes device.spice with the C_S of a cell, gate on node, and reads the
* echoed lines "point = bias capacitance".
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include device.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vnode node 0 dc 0 ac 1
.control
foreach bias 0 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2
  alter vnode dc = $bias
  ac lin 1 1e6 1e6
  let cap = -imag(i(vnode)) / (2 * pi * 1e6)
  echo point = $bias $&cap
  destroy all
end
quit
.endc
.end
