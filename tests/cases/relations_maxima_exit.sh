#!/bin/sh
# Stand-in for maxima that exits with an error status
echo 'maxima: fatal error' >&2
exit 3
