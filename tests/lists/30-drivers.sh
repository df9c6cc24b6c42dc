# Output drivers (issue 3): their DRC, LEF, LVS and XOR checks come with every cell
# (10-foundation.sh); here the planted fault of the asymmetric tri-state driver:
# A and OE swapped in the layout must fail LVS and the extracted-vs-Verilog check.
# Sourced by tests/run: prints family|name|expect|command lines.
echo "lvs|planted-lvs-tri-swapped-a-oe|fail:LVS_FAIL uxpadrow__ebuf_8 .*pin mismatch|tests/cases/tri_swapped_a_oe/run.sh lvs"
echo "char|planted-func-tri-swapped-a-oe|fail:FUNC_FAIL uxpadrow__ebuf_8|tests/cases/tri_swapped_a_oe/run.sh sim"
# The drivers carry no taps of their own: rows of each, filling the span between two
# taps at the documented maximum pitch (and flipped), are clean in Magic's latch-up rules
for c in drv_4 drv_8 drv_16 drvslew_8 ebuf_8 ebuf_16; do
    echo "drc|drc-tapspacing-$c|pass|checks/tapspacing.sh $PITCH $c"
done
