# Lag of the delayed phases

With five dlygate4sd3 cells between each advanced and delayed phase, the delayed phase fell only 1.2 ns after the advanced one at ff_hot and -40 C. That is about three fall times of the advanced phase, too little margin for the virtual-ground switches to be off before the signal side opens. We lengthened each chain to eight cells, which gives a lag of 1.9 to 4.5 ns over the corners (clockgen testbench, lag_ns) and adds about 1.5 ns to the dead time at ss_cold.
