MURAL device stress with the pad from 0 V to 5.5 V, in test mode, power-down and unpowered
* ----------------------------------------------------------------------
* hv_stress.sp   terminal voltages of every device under a forced pad
* ----------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mural_analog.spice
.param vdd=1.8

* The pad current is tens of nanoamperes behind a 50 ohm tester at 5.5 V, and a 5 V gate sits
* within millivolts of its limit, so node voltages must be exact to a few microvolts.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------
* Held at the corner's supply, then at 0 V, then left open behind 1e15 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cboard vdd 0 2p

* ----------------------------------------------------------------------
* Register outputs, channel 7 selected and connected
* ----------------------------------------------------------------------
* test = 1 is test mode, test = 0 power-down, and the unpowered runs hold the outputs at vss too
.param test=1
vselect select 0 {vdd * test}
vlogic logic 0 0
rsel0 logic sel0 50
rsel1 logic sel1 50
rsel2 logic sel2 50
rsel3 logic sel3 50
rsel4 logic sel4 50
rsel5 logic sel5 50
rsel6 logic sel6 50
rsel7 select sel7 50
ren   select en   50
rconnect select connect 50
rforce logic force 50
rmute logic mute 50

* ----------------------------------------------------------------------
* Nodes behind 100 kohm
* ----------------------------------------------------------------------
* Channel 7 at vdd - 0.2 V, the highest level that a channel passes, so the buffer's output
* stage is nearest its rail while the tester overdrives the pad
.param level7={(vdd - 0.2) * test}
vnode7 source7 0 {level7}
rnode7 source7 node7 100k
rnode0 node0 0 100k
rnode1 node1 0 100k
rnode2 node2 0 100k
rnode3 node3 0 100k
rnode4 node4 0 100k
rnode5 node5 0 100k
rnode6 node6 0 100k

* ----------------------------------------------------------------------
* Macro and tester
* ----------------------------------------------------------------------
* A slow ramp to 5.5 V and back, then an edge of 100 ns each way. In test mode the tester holds the
* pad against the buffer but does not step it (edge = 0), as the datasheet's operating rules say.
.param edge=1
xmacro node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd 0 mural_analog
vtester tester 0 pwl(0 0 5u 0 60u 5.5 62u 5.5 72u 0 80u 0 80.1u {5.5 * edge} 90u {5.5 * edge} 90.1u 0 95u 0)
rtester tester pad 50

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* Every node is kept, because tools/stress.py reads all four terminals of every device.
.control
set num_threads=1
set filetype=ascii

alterparam test = 1
alterparam edge = 0
reset
tran 10n 95u 0 50n
write stress_test.raw

alterparam test = 0
alterparam edge = 1
reset
tran 10n 95u 0 50n
write stress_powerdown.raw

alter vsupply dc = 0
tran 10n 95u 0 50n
write stress_held.raw

alter rsupply = 1e15
tran 10n 95u 0 50n
write stress_open.raw
.endc
.end
