* timepoints every 0.25 ns for 8 ns after each clock edge. The latches are pulsed for about 1.5 ns,
* and without these breakpoints the solver steps across a whole pulse and flips a latch that should hold.
vgrid0 grid0 0 pulse(0 1m {tclock+ts/2+0n} 0.25n 0.25n 0.25n {ts})
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1m {tclock+ts/2+1n} 0.25n 0.25n 0.25n {ts})
rgrid1 grid1 0 1meg
vgrid2 grid2 0 pulse(0 1m {tclock+ts/2+2n} 0.25n 0.25n 0.25n {ts})
rgrid2 grid2 0 1meg
vgrid3 grid3 0 pulse(0 1m {tclock+ts/2+3n} 0.25n 0.25n 0.25n {ts})
rgrid3 grid3 0 1meg
vgrid4 grid4 0 pulse(0 1m {tclock+ts/2+4n} 0.25n 0.25n 0.25n {ts})
rgrid4 grid4 0 1meg
vgrid5 grid5 0 pulse(0 1m {tclock+ts/2+5n} 0.25n 0.25n 0.25n {ts})
rgrid5 grid5 0 1meg
vgrid6 grid6 0 pulse(0 1m {tclock+ts/2+6n} 0.25n 0.25n 0.25n {ts})
rgrid6 grid6 0 1meg
vgrid7 grid7 0 pulse(0 1m {tclock+ts/2+7n} 0.25n 0.25n 0.25n {ts})
rgrid7 grid7 0 1meg
