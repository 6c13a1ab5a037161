# Dividers: half duty cycle read above one

## What failed

A run at ss with osc at 3.0 GHz printed a half duty cycle of 1.6.

## Cause

The falling edge of half was found as the second one after the fb reference edge. When the first falling edge after that reference came after the next rising edge of half, the second one lay a full period late.

## Fix

The testbench takes the first falling edge after the measured rising edge of half.
