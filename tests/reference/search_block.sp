* ---- search {tag}: {name}
* far-away x = {far} ns: the nominal delay (reference edge 50 % to Q 50 %)
set x = {far}
{draw}
tran {step}n {tstop}n
{nominal}
* the bracket's ends
set x = {hi}
{draw}
tran {step}n {tstop}n
{judge}
echo "REF {tag} hi $&ok"
set x = {lo}
{draw}
tran {step}n {tstop}n
{judge}
echo "REF {tag} lo $&ok"
set lo = {lo}
set hi = {hi}
* a bottom that passes (a pulse width at its floor, the clock's full ramp) is the value: no halving
if ok
  echo "REF {tag} floor 1"
else
  repeat {iterations}
    let xm = ($lo + $hi) / 2
    set x = "$&xm"
    {draw}
    tran {step}n {tstop}n
    {judge}
    if ok
      set hi = "$x"
    else
      set lo = "$x"
    end
  end
end
echo "REF {tag} bracket $lo $hi"
