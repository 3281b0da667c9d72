set measured(fast,setup) -0.038085
set measured(fast,hold
