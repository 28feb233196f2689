* Hand-run default: the bias block's nodes at tt from the pump deck's operating point.
.nodeset v(iamp)=0.218819 v(iu)=0.335819 v(vbias)=0.374567 v(vmid)=0.349954 v(xbias.amp_source)=0.619267 v(xbias.feed_source)=0.620394 v(xbias.mid_top)=0.692208 v(xbias.mirror_source)=0.620489 v(xbias.pdb)=0.6897 v(xbias.ref)=0.225146 v(xbias.ring_p_source)=0.620334 v(xbias.ring_source)=0.0478915 v(xbias.sense)=0.383973 v(xbias.start)=0.00377293 v(xbias.unit_source)=0.619988 v(xbias.vbp)=0.393485
