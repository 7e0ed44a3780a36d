* thresholds of the live checks, the same in every bench
* in holds the vclamp pin within 5 mV: mismatch samples reach 3.7 mV at tt,
* a starved tia_opamp leaves tens of millivolts
.param live_hold=5m
* with no input current out - vref stays within 50 mV: the offset's sigma is
* 2.8 mV, a dead difference amplifier sits near a rail
.param live_out=50m
* a range's transimpedance within 30 % of nominal, the span of rf over the
* resistor corners and its temperature coefficient
.param live_rf=0.3
* loop gain above 70 dB at 1 mHz: 73 dB is the least of a live loop
* (ff_hot, 0.3 V), 67 dB the most of a tia_opamp starved of its bias
.param live_loop_db=70
* every chain node between the rails at an operating point, where false
* states sit kilovolts off, and within 0.5 V of them in a transient, where
* an edge through cf can carry the chain briefly past a rail
.param live_tran_rail=0.5
* each bias sink between 5 uA and 20 uA, twice the span the bias block gives
* over the corners
.param live_sink_min=5u live_sink_max=20u
