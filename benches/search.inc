* binary search over code, msb first: a ring above 6.0 GHz clears the bit
* each code is measured over ten periods from search_from, which the deck sets past the ring's growth
* each run is kept, so that the found and next codes are judged and written from the search's own runs
set found = 0
set bit = 16
while $bit >= 1
  let trial = $found + $bit
  set trial = $&trial
  alterparam code = $trial
  reset
  run
  let ring = v(xk.xcore.p1)-v(xk.xcore.n1)
  meas tran search_ta when ring=0 rise=1 from=$search_from
  meas tran search_tb when ring=0 rise=11 from=$search_from
  let search_miss = abs(30/(search_tb-search_ta)-6e9)
  if 30/(search_tb-search_ta) <= 6e9
    set found = $trial
    set found_plot = $curplot
    set found_miss = $&search_miss
  else
    set next_plot = $curplot
    set next_miss = $&search_miss
  end
  let half = floor($bit/2)
  set bit = $&half
end

* code 0 is the only found code that the search has not run
if $?found_plot eq 0
  alterparam code = 0
  reset
  run
  let ring = v(xk.xcore.p1)-v(xk.xcore.n1)
  meas tran search_ta when ring=0 rise=1 from=$search_from
  meas tran search_tb when ring=0 rise=11 from=$search_from
  let search_miss = abs(30/(search_tb-search_ta)-6e9)
  set found_plot = $curplot
  set found_miss = $&search_miss
end

* the next code was the last one cleared, except above code 30
let next = $found + 1 - floor(($found + 1)/32)
set next = $&next
if $found eq 31
  set next_plot = $found_plot
  set next_miss = $found_miss
end

* keep whichever of the found code and the next one is nearer 6.0 GHz
set code = $found
if $next_miss < $found_miss
  set code = $next
end
setplot $found_plot
wrdata trim_found.txt v(out) ring
setplot $next_plot
wrdata trim_next.txt v(out) ring
destroy all
