.param wload=0.3f
