#!/bin/bash
# Record runs outside CI, on runs/records.toml. Each run's figures land in build/records/NAME.log
# and the figure lines of all of them in build/records/summary.txt. A run that prints no figure
# line, or fails, makes the script exit non-zero.
set -u
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}
out=build/records
mkdir -p $out

corners="tt ss_hot ss_cold ff_cold"
crossings="ff_hot_1v71 ff_hot_1v71_rhigh ff_cold_rhigh ss_cold_rlow ss_hot_rlow"
groups="pair tails load branch lines trim buffers"
# the line signoff sim prints a bench's figures on
export figures="^[a-z_]* [a-z_0-9]*\( mismatch\)\?: "

for group in $groups; do
    python3 scripts/mismatch_groups.py $group --out $out/groups >/dev/null || exit 1
done

{
    for corner in $corners; do
        echo "ea_$corner ea --corner $corner --schematic"
        echo "loops_$corner loops --corner $corner"
        echo "mz_floor_$corner mz_floor --corner $corner --schematic"
    done
    echo "noise_parts_tt noise_parts --corner tt --schematic"
    for corner in tt ss_cold; do
        echo "psrr_$corner psrr --corner $corner"
        echo "overload_$corner overload --corner $corner"
    done
    for group in $groups; do
        echo "offset_$group offset --corner tt --schematic --samples 50 -D netdir=$out/groups/$group"
    done
    for corner in $crossings; do
        echo "crossing_$corner tz zin loops trim headroom supply zcap --corner $corner"
    done
} | xargs -P "$jobs" -L 1 sh -c '
    name=$0
    signoff sim runs/records.toml "$@" -j 1 --out build/signoff/records/$name > build/records/$name.log 2>&1
    status=$?
    grep -q "$figures" build/records/$name.log || status=1
    [ $status -eq 0 ] || echo "records: $name failed, see build/records/$name.log" >&2
    exit $status
'
status=$?

grep -h "$figures" $out/*.log | sort > $out/summary.txt
for group in $groups; do
    sed -n "s/^offset tt mismatch: .*(sigma \(.*\))/offset_$group sigma_mv=\1/p" $out/offset_$group.log
done >> $out/summary.txt
cat $out/summary.txt
exit $status
