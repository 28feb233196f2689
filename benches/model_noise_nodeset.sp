* Hand-run default: the bias block's nodes at tt from the pump deck's operating point.
.nodeset v(iamp)=0.289656 v(iu)=0.32999 v(vbias)=0.328643 v(vmid)=0.349954 v(xbias.mid_top)=0.692208 v(xbias.pdb)=0.689731 v(xbias.ref)=0.31733 v(xbias.sense)=0.510873 v(xbias.start)=0.0018617 v(xbias.vbp)=0.438384
