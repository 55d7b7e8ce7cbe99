* binary search over code, msb first: a ring above 6.0 GHz clears the bit
set found = 0
set bit = 16
while $bit >= 1
  let trial = $found + $bit
  alterparam code = $&trial
  reset
  run
  let ring = v(xk.xcore.p1)-v(xk.xcore.n1)
  meas tran search_ta when ring=0 rise=1 from=10n
  meas tran search_tb when ring=0 rise=11 from=10n
  let search_fout = 30/(search_tb-search_ta)
  if search_fout <= 6e9
    set found = $&trial
  end
  let half = floor($bit/2)
  set bit = $&half
  destroy all
end
let next = $found + 1 - floor(($found + 1)/32)
set next = $&next

* keep whichever of the found code and the next one is nearer 6.0 GHz
alterparam code = $found
reset
run
let ring = v(xk.xcore.p1)-v(xk.xcore.n1)
meas tran search_ta when ring=0 rise=1 from=10n
meas tran search_tb when ring=0 rise=11 from=10n
let found_miss = abs(30/(search_tb-search_ta)-6e9)
set found_miss = $&found_miss
wrdata trim_found.txt v(out) ring
destroy all
alterparam code = $next
reset
run
let ring = v(xk.xcore.p1)-v(xk.xcore.n1)
meas tran search_ta when ring=0 rise=1 from=10n
meas tran search_tb when ring=0 rise=11 from=10n
let next_miss = abs(30/(search_tb-search_ta)-6e9)
wrdata trim_next.txt v(out) ring
set code = $found
if next_miss < $found_miss
  set code = $next
end
destroy all
