* run cost test: a code model between bridges, no kit device
vclk clk 0 pulse(0 1.8 1n 100p 100p 5n 10n)
aadc [clk] [clk_digital] adc
ainv clk_digital out_digital inverter
adac [out_digital] [out] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.model inverter d_inverter
.model dac dac_bridge(out_high=1.8)
.tran 10p 20n
.end
