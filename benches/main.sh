#!/usr/bin/env bash
# make main: trim and whole-macro transient at tt, with progress, figures and the plot
set -u
cd "$(dirname "$0")/.."
run=build/signoff/opal_pump.sim.top/spec/top/tt
plot=doc/plots/top_tt.png

echo "main: production trim at 27 C, then the whole-macro transient and its loop margins at tt"
echo "main: this takes about 17 minutes on one core (73 yardsticks); a line every minute says where it is"
signoff sim signoff/opal_pump.toml top --corner tt > build/main.log 2>&1 &
pid=$!
start=$(date +%s)
while kill -0 "$pid" 2>/dev/null; do
  sleep 60
  kill -0 "$pid" 2>/dev/null || break
  if [ -f "$run/loop_in_top.sp" ]; then stage="loop margins at the transient's operating points"
  elif [ -f "$run/top.sp" ]; then stage="whole-macro transient, 191 us of simulated time"
  else stage="production trim"; fi
  echo "main: $(( ($(date +%s) - start) / 60 )) min, $stage"
done
wait "$pid"
status=$?
cat build/main.log

# the plot is written whatever the rows did
if [ -f "$run/top_plot.npz" ]; then
  python3 -m opal_pump.plot_top "$run" "$plot" && echo "main: wrote $plot"
else
  echo "main: the transient left no waveforms, so no plot was written"
  status=1
fi
[ "$status" -eq 0 ] || echo "main: a row missed its limit or a run failed (exit status $status), see above"
exit "$status"
