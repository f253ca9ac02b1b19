# Oscillator phase node with no operating point

## Cause

The oscillator integrates excess phase as a current into a capacitor node. That node has no DC path, so the transient's operating point saw a singular matrix at the phase and frequency nodes and gmin and source stepping failed. A guard on analysis("static") did not help, because ngspice raises neither analysis("static") nor analysis("ic") during a transient's operating point (an OpenVAF probe printed only "tran" there). A leak conductance fixed the matrix but set the phase to the drive over the leak, which is huge unless vctrl sits exactly at vmid.

## Fix

The phase node is tied to zero while $abstime is zero and integrates from the first time step on. The deck holds vctrl at vmid through the preset switches at that point.

## Runs

A probe deck of the oscillator alone, and the behavioural loop deck at tt, before and after the change.
