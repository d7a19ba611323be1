* point {{id}}: {{what}}
* the clock and data inputs change one at a time; the output is sampled after each change
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
{{samples}}
echo "PT {{id}} {{echoes}}"
