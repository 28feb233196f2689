.param wload=0.15f
