#!/usr/bin/env bash
# Runs the sign-off of the read path (signoff/wilrom.toml) and of the drawn column (signoff/rom_column.toml), each
# into its own log under build/signoff, and prints both logs once both have ended. The column's run starts as
# soon as the read path's log gives the verdict of its rows, so that it runs on the cores that the read path's
# planted faults leave idle; if the read path's run ends without that line, the column's starts then. Exits
# non-zero when either run fails.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/signoff

signoff run signoff/wilrom.toml > build/signoff/wilrom.log 2>&1 &
read_path=$!

# a line such as 'OPEN  spec   32 of 39 items passed' ends the rows; the read path's run is only watched here
until grep -Eq '^[A-Z/]+ +spec ' build/signoff/wilrom.log || ! kill -0 "$read_path" 2>/dev/null; do
  sleep 10
done

column_status=0
signoff run signoff/rom_column.toml > build/signoff/rom_column.log 2>&1 || column_status=$?
read_status=0
wait "$read_path" || read_status=$?

cat build/signoff/rom_column.log build/signoff/wilrom.log
echo "signoff: rom_column exit $column_status, wilrom exit $read_status"
[ "$column_status" = 0 ] && [ "$read_status" = 0 ]
