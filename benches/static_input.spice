* Static input of the loop benches
* The input sits at plus full scale against a static DAC at bit = 1, so the
* virtual grounds carry no net current and both OTAs keep their operating point.
Vinp inps 0 {vref}
Vinn inns 0 0
Rsp inps inp 1k
Rsn inns inn 1k
Vdacp dacps 0 0
Vdacn dacns 0 {vref}
Rdacp dacps dacp 1k
Rdacn dacns dacn 1k
