* references
IREFERENCE vdd iref dc 20u
VREFERENCE vref_source 0 dc 1.2
RREFERENCE vref_source vref 10

* source impedance, noiseless so that noise figures exclude the source
RSOURCEP source_p inp 50 noisy=0
RSOURCEN source_n inn 50 noisy=0

* loads: adc input and tester
CLOADP outp 0 2p
CLOADN outn 0 2p
CTESTER tout 0 10p
RTESTER tout 0 1meg
