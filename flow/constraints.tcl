# the stock flow redefines the clock after global routing without its waveform, which
# would move ph1's falling edge to 500 ns, so the project's constraints are read again
read_sdc $::env(SAPTCA_SDC)
set_propagated_clock [all_clocks]
