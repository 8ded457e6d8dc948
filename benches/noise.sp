* nicbuf input-referred noise current at 1 MHz, high range, source resistor noiseless
.include cells.inc
.include channel.inc

iin inn inp dc 0 ac 1

.control
noise v(outp,outn) iin lin 3 0.9meg 1.1meg
setplot noise1
if abs(frequency[1] - 1e6) < 1
  let in_pa = inoise_spectrum[1] * 1e12
  print in_pa
else
  echo "error: the noise sweep has no point at 1 MHz"
end
.endc
.end
