fast_conversion testbench

*------------------------------------------------------------------------------
* fast_conversion.sp  whole converter at 100 MHz, 2 MS/s
*------------------------------------------------------------------------------

.param vref=1.2
.param tper=10n

.include $ROOT/benches/converter_bench.inc
.include $ROOT/benches/conversion_search.inc
