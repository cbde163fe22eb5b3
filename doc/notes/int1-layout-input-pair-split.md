# Splitting the input pair for the common centroid

## Failure

The first LVS run of the drawn op-amp 1 found XM1 and XM2 at W = 160 um and XM3 and XM4 at W = 32 um, twice their schematic widths. Every other device matched.

## Cause

The script drew each device of the pair as four parts (ABBA over BAAB) but gave each part half the device's width, and did the same for the loads.

## Fix

XM1 and XM2 are drawn as quarters of two 10 um fingers each, ABBA over BAAB with a dummy at each end of both rows. XM3 and XM4 have only two fingers of 8 um, and a narrower finger would no longer mirror XMB1 (see mos-finger-width.md), so each is drawn as two halves in a cross-quad, AB over BA, between dummies.
