set measured(fast,setup) -0.038085
set measured(fast,hold) 0.081820
set measured(fast,select) -0.038085
set measured(fast,slew) 2
set measured(fast,capacitance) 0
