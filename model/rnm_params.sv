`timescale 1ps/1fs
// Model parameters
package rnm_params;
    // written by model/rnm.py into the run folder, which is on the include path
`include "params.svh"
endpackage

// seconds of simulated time, in the scope that uses it (a 1 ps time unit)
`define now_s ($realtime * 1e-12)
