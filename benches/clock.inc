* CLOCK
* 50 MHz with 200 ps edges.
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clock_source clock 100
