* =============================================================================
* rx_wire.spice -- receiver of one wire: two slicers and deserializers
* =============================================================================

.subckt rx_wire
+ pad vref cki ckq sel ck500e ck250e ck500o ck250o
+ te6 te5 te4 te3 te2 te1 te0 to6 to5 to4 to3 to2 to1 to0
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss

* per-receiver clock select
Xmux    cki ckq sel ck ckb vdd vss  rx_clock_mux

* even slicer, decides on ck
Xdace   te6 te5 te4 te3 te2 te1 te0 trimpe trimne vdd vss  rx_trim_dac
Xslce   pad vref ck trimpe trimne de deb vdd vss  rx_slicer
Xdese   de ck500e ck250e qe3 qe2 qe1 qe0 vdd vss  rx_deserializer

* odd slicer, decides on ckb
Xdaco   to6 to5 to4 to3 to2 to1 to0 trimpo trimno vdd vss  rx_trim_dac
Xslco   pad vref ckb trimpo trimno do dob vdd vss  rx_slicer
Xdeso   do ck500o ck250o qo3 qo2 qo1 qo0 vdd vss  rx_deserializer

.ends rx_wire
