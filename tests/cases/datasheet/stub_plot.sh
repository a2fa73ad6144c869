#!/bin/sh
# Stands in for the plotting Python: keeps the arguments of each call beside the picture it names.
echo "$@" > "$4.args"
echo "sndr_db = 55.54"
