${title} for the template tests
* ${count} lines below, one for each value
${lines}
.end
