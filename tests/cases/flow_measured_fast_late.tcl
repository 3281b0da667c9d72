set measured(fast,setup) -0.512000
set measured(fast,hold) 0.300000
set measured(fast,select) -0.512000
set measured(fast,slew) 2
set measured(fast,capacitance) 0
