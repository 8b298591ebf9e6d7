* largest collector-emitter voltage of every npn into vce_top, and largest reverse Vbe of the input pair into
* vbe_top, over the whole transient: the clamps conduct on base-collector junctions
let vce_top = 0
foreach vce v(xdut.xpreamp.c1)-v(xdut.xpreamp.e2) v(xdut.xpreamp.c2)-v(xdut.xpreamp.e2) v(xdut.xpreamp.nq) v(xdut.xpreamp.rl2)-v(xdut.xpreamp.b1) v(xdut.xpreamp.rl1)-v(xdut.xpreamp.b2) abs(v(xdut.pre_p)-v(xdut.pre_n))
  if vecmax($vce) > vce_top
    let vce_top = vecmax($vce)
  end
end
let vbe_top = vecmax(v(xdut.xpreamp.e2) - v(xdut.xpreamp.b1))
if vecmax(v(xdut.xpreamp.e2) - v(xdut.xpreamp.b2)) > vbe_top
  let vbe_top = vecmax(v(xdut.xpreamp.e2) - v(xdut.xpreamp.b2))
end
