* Held state into the operating point's nodesets
* The deck sets bgr, ldo, pgc and top to the instance paths, each with its
* trailing dot, and last to the held run's final index.
foreach node va vb pg od tail nt nb su sub pk vc tap co fo tm td tdb sa sb so sla slb sp ct cma ft fma
  let held = v($bgr$node)[last]
  alterparam ns_bgr_$node = $&held
end
foreach node gate left right mirror tail
  let held = v($ldo$node)[last]
  alterparam ns_ldo_$node = $&held
end
foreach node div mir out1 out2 tail tailo miro out1o ovok uvok
  let held = v($pgc$node)[last]
  alterparam ns_pgc_$node = $&held
end
foreach node vref ib_ldo ib_cmp ref_ok
  let held = v($top$node)[last]
  alterparam ns_top_$node = $&held
end
let held = v(vreg)[last]
alterparam ns_vreg = $&held
