.options gminsteps=0
