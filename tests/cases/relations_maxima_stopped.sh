#!/bin/sh
# Stand-in for maxima that stops after one result line, as after an error
echo
echo 'diopter-result a1 2.4285714285714284 0'
