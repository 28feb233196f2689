.param wload=0.45f
