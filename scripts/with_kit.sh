#!/usr/bin/env bash
# with_kit.sh CMD... -- run CMD only when the process kit is present.
# No kit ($PDK_ROOT unset, $PDK_ROOT/$PDK missing, or a kit norgen does not
# know) prints `nokit` and exits 3: a kit test never passes without its kit.
known="sky130A"
pdk=${PDK:-sky130A}
if [[ -z ${PDK_ROOT:-} || ! -d $PDK_ROOT/$pdk/libs.tech ]]; then
    echo "nokit: no process kit at \$PDK_ROOT/\$PDK (${PDK_ROOT:-unset}/$pdk)"; exit 3
fi
if [[ " $known " != *" $pdk "* ]]; then
    echo "nokit: kit '$pdk' is unknown to norgen (known: $known)"; exit 3
fi
exec "$@"
