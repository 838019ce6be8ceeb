# Model poles fitted by least squares

## What failed

The first pole fit matched two real poles to the composed block response in dB by least squares, from 10 MHz down to the point 10 dB below the passband. At tt it returned two equal poles at 1.42 GHz, whose −3 dB frequency of 909 MHz lay 11% below the composed response's 1024 MHz and 8.5% below the transistor chain's 993 MHz. Fitting only down to −6 dB or −4 dB moved the result between 992 and 1054 MHz, so the figure depended on an arbitrary floor.

## Cause

The composed response of the input stage's feedback pair, the post-amplifier and the buffer falls faster beyond its −3 dB point than any two real poles can. The best two-pole fit therefore sits on equal poles, and a least-squares fit trades the passband against the slope below it.

## Fix

scripts/model_fit.py now sets the two poles from two points of the composed response, its −3 dB frequency and the ratio of its −10 dB to its −3 dB frequency. When that ratio is smaller than two equal poles give, the poles are equal and placed so that the −3 dB frequency is kept. At tt this gives equal poles at 1.60 GHz, a model bandwidth of 1027 MHz and an error of 3.4% against the transistor chain.
