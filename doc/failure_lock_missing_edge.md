# LOCK held through a missing reference edge

Bench logic's case missing_edge leaves one REF rising edge out at 187.5 MHz while locked. LOCK stayed high for the 2 us the case waits, so the case stood as a listed miss.

## Cause

The lock detector dropped LOCK on a slip window's DIV8 count 2 or more off 64, a rail, or 1024 equal BB bits. A probe of the case (Icarus, the logic bench's tt parameters) printed a count of 64 in every slip window after the missing edge: the PFD reads the lost REF edge as DIV a full period ahead, and the loop takes that cycle back inside one 32-cycle window. Over the window the ring then ran 32 DIV periods in 33 REF periods' time, which is a count of exactly 64. The BB run during the slip is far shorter than 1024.

## Fix

A REF watchdog (rtl/ref_watchdog.sv) counts DIV8 falling edges between turns of a mark that toggles on every REF falling edge, synchronised into the DIV8 domain. At lock there are two a REF cycle, and DIV8 falls a quarter REF period from REF's edges, away from the mark's turn. Three or more flag a gap, which is synchronised back and counts as a slip in lock_detect.

Results:
- Bench logic at tt (signoff sim, the model around the RTL): LOCK drops 0.045 us after the missing edge and rises again 0.683 us later, code within 182 to 184 against 184 before, 2.7 ppm at the relock; failures 0, 11 cases, no listed miss left.
- tests/rtl/ref_watchdog_tb.sv: no flag over 200 locked cycles or with DIV8 at 2.9 times REF, one flag for one REF cycle left out.

## Limits

The watchdog needs DIV8 running near twice REF; with DIV8 above 3 times REF (ring above 24 times the reference) it would flag gaps that are not there. It only feeds the lock detector, which runs in the tracking gear, where the ratio is 2.
