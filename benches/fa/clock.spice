* clock with 50 ps edges, high first
vclk clock_source 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
