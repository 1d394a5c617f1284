// Self-test result checks
// Included inside a bench module that declares count, done, pass, fail, latency,
// LatencyMin and LatencyMax.
  function automatic bit flags_are(input bit expect_pass);
    return done === 1'b1 && pass === expect_pass && fail === !expect_pass;
  endfunction

  function automatic bit timely();
    return latency >= LatencyMin && latency <= LatencyMax;
  endfunction

  function automatic bit cleared();
    return {count, done, pass, fail} === 11'b0;
  endfunction
