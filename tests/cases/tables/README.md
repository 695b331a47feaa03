# Cut-down gm/ID tables

Written by `vetstage gmid --out build/gmid` at every locked corner and at the slow and cold crossing (`cold`), then cut down to the lengths that the sizing reads with

    awk -F, 'NR <= 2 || (($1 == 0.15 || $1 == 0.5 || $1 == 1 || $1 == 2) && $2 >= 0.2)' build/gmid/NAME.csv > tests/cases/tables/NAME.csv

`switch.csv` and the `mirror_*.csv` tables are those of the same run, whole.
The `resistor_*.csv` tables of the ladder's resistor are whole too, from a later run of the same command.
